`timescale 1ps/1fs

module loop_ctrl_tb #(
  parameter int  PRESET_SETTLE = 3,
  parameter real SWITCH_PS = 700.0
);

  logic ref_in = 1'b0;
  logic div_in = 1'b0;
  logic cnt_in = 1'b0;
  logic pre_en;
  logic cp_en;

  loop_ctrl #(.BAND(22), .ICP(22), .NSEL(1), .PRESET_SETTLE(PRESET_SETTLE), .SWITCH_PS(SWITCH_PS)) harness (.ref_in(ref_in), .div_in(div_in), .cnt_in(cnt_in), .pre_en(pre_en), .cp_en(cp_en));

  // REF rises at 1.2 ns and every 4 ns after it
  initial begin
    #1200;
    forever begin
      ref_in = 1'b1;
      #2000 ref_in = 1'b0;
      #2000;
    end
  end

  always #2000 div_in = ~div_in;
  always #285 cnt_in = ~cnt_in;

  initial begin
    #30000;
    $display("pre_en %0d cp_en %0d at the end", pre_en, cp_en);
    $finish;
  end

endmodule
