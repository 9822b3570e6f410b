`timescale 1ps/1fs

module loop_ctrl #(
  parameter int  BAND = 16,
  parameter int  ICP = 24,
  parameter int  NSEL = 1,
  parameter int  PRESET_SETTLE = 20,
  parameter real SWITCH_PS = 500.0
) (
  input  logic ref_in,
  input  logic div_in,
  input  logic cnt_in,
  output logic pre_en,
  output logic cp_en
);

  localparam logic [4:0] ADDR_STATUS        = 5'h00;
  localparam logic [4:0] ADDR_CONTROL       = 5'h06;
  localparam logic [4:0] ADDR_PRESET_SETTLE = 5'h0B;
  localparam logic [3:0] RELEASE_SETTLE     = 4'd10;
  localparam real        FAST_HALF_PS       = 1.0;

  logic        fast_clock = 1'b0;
  logic        lead_in = 1'b1;
  logic        rst_n = 1'b1;
  logic        reg_sel = 1'b0;
  logic        reg_write = 1'b0;
  logic [4:0]  reg_addr = ADDR_STATUS;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic        ldo_en;
  logic [4:0]  band;
  logic [5:0]  icp;
  logic [1:0]  nsel;
  logic [1:0]  pre_sel;
  logic        lock;
  logic        cal_fail;
  logic        ref_clk;

  // The sequencer spends over 100 cycles in reset and POWER, 400 ns at 250 MHz, and POWER_WAIT
  // cannot be shortened before it is loaded. Its own fast clock takes ctrl to RELEASE_SETTLE in
  // about 0.25 ns, and ref_clk then moves to REF while both clocks are low.
  assign ref_clk = lead_in ? fast_clock : ref_in;

  ctrl dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .div(div_in), .cnt(cnt_in),
    .reg_sel(reg_sel), .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .ldo_en(ldo_en), .band(band), .icp(icp), .nsel(nsel),
    .pre_en(pre_en), .pre_sel(pre_sel), .cp_en(cp_en), .lock(lock), .cal_fail(cal_fail),
    .dcc_cmp(1'b0), .ddet_en(), .sel(), .chop(), .zero(), .trim(),
    .dcc_i(), .dcc_ib(), .dcc_q(), .dcc_qb(), .dcc_done(), .dcc_fail()
  );

  task automatic fast_cycle();
    #(FAST_HALF_PS) fast_clock = 1'b1;
    #(FAST_HALF_PS) fast_clock = 1'b0;
  endtask

  task automatic write(input logic [4:0] address, input logic [15:0] data);
    reg_sel = 1'b1;
    reg_write = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    fast_cycle();
    reg_sel = 1'b0;
    reg_write = 1'b0;
    reg_addr = ADDR_STATUS;
  endtask

  initial begin
    // reset and synchroniser
    // rst_n falls after time zero, because an initial low level is no edge and the div and cnt
    // domains, which see no clock edge in reset, would stay unknown.
    #(FAST_HALF_PS / 2) rst_n = 1'b0;
    repeat (2) fast_cycle();
    rst_n = 1'b1;
    repeat (3) fast_cycle();

    // manual band and code, release after PRESET_SETTLE REF cycles
    write(ADDR_PRESET_SETTLE, 16'(PRESET_SETTLE));
    write(ADDR_CONTROL, {1'b0, 6'(ICP), 5'(BAND), 1'b1, 1'b0, 2'(NSEL)});

    // through POWER into RELEASE_SETTLE, pre_en rising on the falling edge
    while (reg_rdata[3:0] != RELEASE_SETTLE)
      fast_cycle();
    #(FAST_HALF_PS);
    if (!pre_en || cp_en)
      $display("loop_ctrl error: pre_en %b cp_en %b in RELEASE_SETTLE", pre_en, cp_en);
    $display("loop_ctrl preset at %0.3f ps", $realtime);

    if ($realtime > SWITCH_PS)
      $display("loop_ctrl error: start-up clock over at %0.3f ps, after the switch time", $realtime);
    #(SWITCH_PS - $realtime);
    wait (!ref_in);
    lead_in = 1'b0;
    $display("loop_ctrl switched to REF at %0.3f ps", $realtime);
  end

  always @(posedge cp_en)
    $display("loop_ctrl released at %0.3f ps: band %0d icp %0d nsel %0d pre_sel %0d ldo_en %0d pre_en %0d state %0d",
             $realtime, band, icp, nsel, pre_sel, ldo_en, pre_en, reg_rdata[3:0]);

endmodule
