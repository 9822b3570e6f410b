module ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        div,
  input  logic        cnt,
  input  logic        reg_sel,
  input  logic        reg_write,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        ldo_en,
  output logic [4:0]  band,
  output logic [5:0]  icp,
  output logic [1:0]  nsel,
  output logic        pre_en,
  output logic [1:0]  pre_sel,
  output logic        cp_en,
  output logic        lock,
  output logic        cal_fail,
  input  logic        dcc_cmp,
  output logic        ddet_en,
  output logic [1:0]  sel,
  output logic        chop,
  output logic        zero,
  output logic [6:0]  trim,
  output logic [5:0]  dcc_i,
  output logic [5:0]  dcc_ib,
  output logic [5:0]  dcc_q,
  output logic [5:0]  dcc_qb,
  output logic        dcc_done,
  output logic        dcc_fail
);

  // sequencer states, readable in STATUS
  localparam logic [3:0] OFF            = 4'd0;
  localparam logic [3:0] POWER          = 4'd1;
  localparam logic [3:0] SEARCH_SETTLE  = 4'd2;
  localparam logic [3:0] SEARCH_COUNT   = 4'd3;
  localparam logic [3:0] SEARCH_PICK    = 4'd4;
  localparam logic [3:0] TRIM_LO_SETTLE = 4'd5;
  localparam logic [3:0] TRIM_LO_COUNT  = 4'd6;
  localparam logic [3:0] TRIM_HI_SETTLE = 4'd7;
  localparam logic [3:0] TRIM_HI_COUNT  = 4'd8;
  localparam logic [3:0] TRIM_DIVIDE    = 4'd9;
  localparam logic [3:0] RELEASE_SETTLE = 4'd10;
  localparam logic [3:0] LOOP           = 4'd11;
  localparam logic [3:0] FAIL           = 4'd12;
  localparam logic [3:0] TRIM_MID_SETTLE = 4'd13;
  localparam logic [3:0] TRIM_MID_COUNT  = 4'd14;

  // register addresses
  localparam logic [4:0] ADDR_STATUS        = 5'h00;
  localparam logic [4:0] ADDR_CODES         = 5'h01;
  localparam logic [4:0] ADDR_SEARCH_COUNT  = 5'h02;
  localparam logic [4:0] ADDR_TRIM_LO       = 5'h03;
  localparam logic [4:0] ADDR_TRIM_HI       = 5'h04;
  localparam logic [4:0] ADDR_TRIM_DELTA    = 5'h05;
  localparam logic [4:0] ADDR_CONTROL       = 5'h06;
  localparam logic [4:0] ADDR_TRIM_A        = 5'h07;
  localparam logic [4:0] ADDR_SEARCH_WINDOW = 5'h08;
  localparam logic [4:0] ADDR_POWER_WAIT    = 5'h09;
  localparam logic [4:0] ADDR_SEARCH_SETTLE = 5'h0A;
  localparam logic [4:0] ADDR_PRESET_SETTLE = 5'h0B;
  localparam logic [4:0] ADDR_LOG_INDEX     = 5'h0C;
  localparam logic [4:0] ADDR_LOG_DATA      = 5'h0D;
  localparam logic [4:0] ADDR_LOCK_COUNT    = 5'h0E;
  localparam logic [4:0] ADDR_LOCK_DIFF     = 5'h0F;

  // failure causes
  localparam logic [1:0] CAUSE_NONE   = 2'd0;
  localparam logic [1:0] CAUSE_SEARCH = 2'd1;
  localparam logic [1:0] CAUSE_DELTA  = 2'd2;
  localparam logic [1:0] CAUSE_CODE   = 2'd3;

  localparam logic [1:0] VPRE_LO  = 2'd0;
  localparam logic [1:0] VPRE_MID = 2'd1;
  localparam logic [1:0] VPRE_HI  = 2'd2;

  localparam int TRIM_WINDOW = 64;
  localparam int TRIM_NEAR = 2;
  localparam int CODE_CEILING = 50;
  localparam int DIVIDE_STEPS = 17;

  function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
    logic [7:0] binary;
    binary[7] = gray[7];
    for (int i = 6; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
    gray_to_binary = binary;
  endfunction

  function automatic logic [3:0] johnson_position(input logic [7:0] code);
    logic [4:0] ones;
    ones = '0;
    for (int i = 0; i < 8; i++)
      ones = ones + 5'(code[i]);
    johnson_position = code[7] ? 4'(5'd16 - ones) : ones[3:0];
  endfunction

  function automatic logic [15:0] wait_cycles(input logic [15:0] count);
    wait_cycles = (count == 16'd0) ? 16'd0 : count - 16'd1;
  endfunction

  function automatic logic [11:0] distance(input logic [11:0] count, input logic [11:0] target);
    distance = (count > target) ? count - target : target - count;
  endfunction

  // reset synchronisers, one per clock domain
  logic [1:0] ref_reset_pipe;
  logic [1:0] cnt_reset_pipe;
  logic [1:0] div_reset_pipe;
  logic       ref_rst_n;
  logic       cnt_rst_n;
  logic       div_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset_pipe <= 2'b00;
    else        ref_reset_pipe <= {ref_reset_pipe[0], 1'b1};

  always_ff @(posedge cnt or negedge rst_n)
    if (!rst_n) cnt_reset_pipe <= 2'b00;
    else        cnt_reset_pipe <= {cnt_reset_pipe[0], 1'b1};

  always_ff @(posedge div or negedge rst_n)
    if (!rst_n) div_reset_pipe <= 2'b00;
    else        div_reset_pipe <= {div_reset_pipe[0], 1'b1};

  assign ref_rst_n = ref_reset_pipe[1];
  assign cnt_rst_n = cnt_reset_pipe[1];
  assign div_rst_n = div_reset_pipe[1];

  // cnt domain counter
  // A Johnson code has no logic between its flops and changes one bit per edge, so it meets the
  // 333 ps cnt period and crosses like a Gray code. It wraps every 16 edges, so the ref domain adds
  // up its steps once a cycle, which holds while cnt stays below 16 edges a REF cycle (4 GHz).
  logic [7:0] cnt_johnson;

  always_ff @(posedge cnt or negedge cnt_rst_n)
    if (!cnt_rst_n) cnt_johnson <= '0;
    else            cnt_johnson <= {cnt_johnson[6:0], ~cnt_johnson[7]};

  // div domain counter
  logic [7:0] div_binary;
  logic [7:0] div_gray;

  always_ff @(posedge div or negedge div_rst_n)
    if (!div_rst_n) begin
      div_binary <= '0;
      div_gray   <= '0;
    end else begin
      div_binary <= div_binary + 8'd1;
      div_gray   <= div_binary ^ (div_binary >> 1);
    end

  // crossings into the ref domain
  // DIV edges line up with rising REF edges in lock, so the first flop samples on the falling edge.
  logic [7:0]  cnt_sync1;
  logic [7:0]  cnt_sync2;
  logic [3:0]  cnt_position;
  logic [3:0]  cnt_next_position;
  logic [3:0]  cnt_step;
  logic [11:0] cnt_count;
  logic [7:0]  div_sample;
  logic [7:0]  div_sync1;
  logic [7:0]  div_sync2;
  logic [7:0]  div_count;

  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) div_sample <= '0;
    else            div_sample <= div_gray;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      cnt_sync1    <= '0;
      cnt_sync2    <= '0;
      cnt_position <= '0;
      cnt_count    <= '0;
      div_sync1    <= '0;
      div_sync2    <= '0;
    end else begin
      cnt_sync1    <= cnt_johnson;
      cnt_sync2    <= cnt_sync1;
      cnt_position <= cnt_next_position;
      cnt_count    <= cnt_count + {8'd0, cnt_step};
      div_sync1    <= div_sample;
      div_sync2    <= div_sync1;
    end

  assign cnt_next_position = johnson_position(cnt_sync2);
  assign cnt_step = cnt_next_position - cnt_position;
  assign div_count = gray_to_binary(div_sync2);

  // reference watchdog
  // REF toggles one flip-flop on each edge, the div domain samples both through two flip-flops and
  // counts DIV edges while neither has moved. DIV edges line up with rising REF edges in lock,
  // where a toggle of that edge can be sampled late and early in turn and look still for many
  // cycles. The falling-edge toggle is then half a period clear of DIV.
  // The flag rises the limit plus 3 to 4 DIV periods after the last REF edge. 6 in LOOP is then
  // over 9 periods of a DIV that runs at f_ref and only slows once REF has stopped, and 15
  // elsewhere over 18 periods of the fastest DIV of a search (547 MHz), both above 8 REF periods.
  logic       ref_rise_toggle;
  logic       ref_fall_toggle;
  logic [2:0] ref_rise_sync;
  logic [2:0] ref_fall_sync;
  logic [1:0] loop_sync;
  logic [1:0] ref_ack_sync;
  logic       ref_seen;
  logic [3:0] watch_count;
  logic [3:0] watch_limit;
  logic       ref_lost_div;
  logic [1:0] ref_lost_sync;
  logic       ref_lost_ack;
  logic       ref_returned;
  logic       cp_en_q;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ref_rise_toggle <= 1'b0;
      ref_lost_sync   <= '0;
      ref_lost_ack    <= 1'b0;
    end else begin
      ref_rise_toggle <= ~ref_rise_toggle;
      ref_lost_sync   <= {ref_lost_sync[0], ref_lost_div};
      ref_lost_ack    <= ref_lost_sync[1];
    end

  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) ref_fall_toggle <= 1'b0;
    else            ref_fall_toggle <= ~ref_fall_toggle;

  assign ref_returned = ref_lost_sync[1];
  assign ref_seen = ref_rise_sync[2] != ref_rise_sync[1] || ref_fall_sync[2] != ref_fall_sync[1];
  assign watch_limit = loop_sync[1] ? 4'd6 : 4'd15;

  always_ff @(posedge div or negedge div_rst_n)
    if (!div_rst_n) begin
      ref_rise_sync <= '0;
      ref_fall_sync <= '0;
      loop_sync     <= '0;
      ref_ack_sync  <= '0;
      watch_count   <= '0;
      ref_lost_div  <= 1'b0;
    end else begin
      ref_rise_sync <= {ref_rise_sync[1:0], ref_rise_toggle};
      ref_fall_sync <= {ref_fall_sync[1:0], ref_fall_toggle};
      loop_sync     <= {loop_sync[0], cp_en_q};
      ref_ack_sync  <= {ref_ack_sync[0], ref_lost_ack};

      if (ref_seen)
        watch_count <= '0;
      else if (watch_count != 4'd15)
        watch_count <= watch_count + 4'd1;

      // held until the ref domain has seen it, so a short return of REF is never missed
      if (watch_count >= watch_limit)
        ref_lost_div <= 1'b1;
      else if (ref_ack_sync[1])
        ref_lost_div <= 1'b0;
    end

  // registers
  logic [1:0]  nsel_q;
  logic        manual_q;
  logic [4:0]  manual_band_q;
  logic [5:0]  manual_icp_q;
  logic [11:0] trim_a_q;
  logic [6:0]  search_window_q;
  logic [15:0] power_wait_q;
  logic [15:0] search_settle_q;
  logic [15:0] preset_settle_q;
  logic [2:0]  log_index_q;
  logic        control_write;
  logic        restart;

  assign control_write = reg_sel && reg_write && reg_addr == ADDR_CONTROL;
  assign restart = control_write
                   && (reg_wdata[2] || (reg_wdata[1:0] != nsel_q && reg_wdata[1:0] != 2'd3));

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      nsel_q          <= 2'd1;
      manual_q        <= 1'b0;
      manual_band_q   <= 5'd16;
      manual_icp_q    <= 6'd24;
      trim_a_q        <= 12'd196;
      search_window_q <= 7'd16;
      power_wait_q    <= 16'd100;
      search_settle_q <= 16'd4;
      preset_settle_q <= 16'd20;
      log_index_q     <= 3'd0;
    end else if (reg_sel && reg_write) begin
      case (reg_addr)
        ADDR_CONTROL: begin
          if (reg_wdata[1:0] != 2'd3)
            nsel_q <= reg_wdata[1:0];
          manual_q      <= reg_wdata[3];
          manual_band_q <= reg_wdata[8:4];
          manual_icp_q  <= reg_wdata[14:9];
        end
        ADDR_TRIM_A: trim_a_q <= reg_wdata[11:0];
        ADDR_SEARCH_WINDOW:
          if (reg_wdata == 16'd16 || reg_wdata == 16'd32 || reg_wdata == 16'd64)
            search_window_q <= reg_wdata[6:0];
        ADDR_POWER_WAIT:    power_wait_q    <= reg_wdata;
        ADDR_SEARCH_SETTLE: search_settle_q <= reg_wdata;
        ADDR_PRESET_SETTLE: preset_settle_q <= reg_wdata;
        ADDR_LOG_INDEX:     log_index_q     <= reg_wdata[2:0];
        default: ;
      endcase
    end

  assign nsel = nsel_q;

  // targets for the present ratio
  logic [3:0]  ratio;
  logic [11:0] search_target;
  logic [11:0] lock_target;
  logic [14:0] trim_product;

  assign ratio = 4'd6 + {2'b00, nsel_q};
  assign lock_target = {ratio, 8'd0};
  assign trim_product = trim_a_q * ratio;

  always_comb
    case (search_window_q)
      7'd32:   search_target = {3'b000, ratio, 5'd0};
      7'd64:   search_target = {2'b00, ratio, 6'd0};
      default: search_target = {4'b0000, ratio, 4'd0};
    endcase

  // sequencer
  logic [3:0]  state;
  logic [15:0] timer;
  logic [11:0] window_start;
  logic [11:0] window_count;
  logic        ldo_en_q;
  logic [4:0]  band_q;
  logic [5:0]  icp_q;
  logic [1:0]  pre_sel_q;
  logic        cal_fail_q;
  logic [1:0]  fail_cause;

  logic [4:0]  low_band;
  logic [4:0]  high_band;
  logic [11:0] low_count;
  logic [11:0] high_count;
  logic        low_counted;
  logic        high_counted;
  logic [11:0] search_count;
  logic [6:0][15:0] search_log;
  logic [2:0]  log_length;
  logic [10:0] log_count;

  logic [11:0] trim_lo;
  logic [11:0] trim_mid;
  logic [11:0] trim_hi;
  logic [13:0] trim_delta;
  logic [16:0] quotient;
  logic [10:0] remainder;
  logic [10:0] divisor;
  logic [4:0]  divide_step;
  logic [11:0] remainder_shifted;

  assign window_count = cnt_count - window_start;
  assign log_count = (window_count > 12'd2047) ? 11'd2047 : window_count[10:0];
  assign remainder_shifted = {remainder, quotient[16]};

  // next probe after a search count
  logic [4:0]  next_low;
  logic [4:0]  next_high;
  logic [11:0] next_low_count;
  logic [11:0] next_high_count;
  logic        next_low_counted;
  logic        next_high_counted;

  always_comb begin
    next_low          = low_band;
    next_high         = high_band;
    next_low_count    = low_count;
    next_high_count   = high_count;
    next_low_counted  = low_counted;
    next_high_counted = high_counted;
    if (band_q == low_band) begin
      next_low_count   = window_count;
      next_low_counted = 1'b1;
    end else if (band_q == high_band) begin
      next_high_count   = window_count;
      next_high_counted = 1'b1;
    end else if (window_count < search_target) begin
      next_low         = band_q;
      next_low_count   = window_count;
      next_low_counted = 1'b1;
    end else begin
      next_high         = band_q;
      next_high_count   = window_count;
      next_high_counted = 1'b1;
    end
  end

  logic [4:0] mid_band;
  logic [4:0] band_gap;
  assign band_gap = next_high - next_low;
  assign mid_band = 5'((6'(next_low) + 6'(next_high)) >> 1);

  // band choice
  logic [11:0] low_error;
  logic [11:0] high_error;
  logic        pick_low;
  logic [4:0]  picked_band;
  logic [11:0] picked_count;
  logic        search_failed;

  assign low_error  = distance(low_count, search_target);
  assign high_error = distance(high_count, search_target);
  assign pick_low   = low_error <= high_error;
  assign picked_band  = pick_low ? low_band : high_band;
  assign picked_count = pick_low ? low_count : high_count;
  assign search_failed = (picked_band == 5'd0 && picked_count > search_target)
                         || (picked_band == 5'd31 && picked_count < search_target);

  // trim chord
  // The loop locks where the band meets the target, which the VPRE_MID count places above or below
  // VPRE_MID. Away from VPRE_MID the chord of that half of the preset span is taken, doubled to the
  // scale of the whole span, because the whole chord misses the bends of the slow cold bands.
  logic [12:0] trim_target;
  logic [12:0] lower_half;
  logic [12:0] upper_half;
  logic [13:0] whole_delta;
  logic        lock_below;
  logic        lock_above;
  logic [13:0] measured_delta;
  logic        delta_legal;
  logic        code_legal;

  assign trim_target = {3'b000, ratio, 6'd0};
  assign lower_half = {1'b0, trim_mid} - {1'b0, trim_lo};
  assign upper_half = {1'b0, window_count} - {1'b0, trim_mid};
  assign whole_delta = {2'b00, window_count} - {2'b00, trim_lo};
  assign lock_below = {1'b0, trim_mid} > trim_target + 13'(TRIM_NEAR);
  assign lock_above = {1'b0, trim_mid} + 13'(TRIM_NEAR) < trim_target;

  always_comb
    if (lock_below)      measured_delta = {lower_half, 1'b0};
    else if (lock_above) measured_delta = {upper_half, 1'b0};
    else                 measured_delta = whole_delta;

  assign delta_legal = !measured_delta[13] && measured_delta >= 14'd16 && measured_delta <= 14'd1023;
  assign code_legal = quotient >= 17'd8 && quotient <= 17'd63;

  // sequence start
  // A restart takes the manual fields from the write itself, since CONTROL updates on the same edge.
  logic       start;
  logic       start_manual;
  logic [4:0] start_band;
  logic [5:0] start_icp;

  assign start = (state == POWER && timer == 16'd0)
                 || ((restart || ref_returned) && state != OFF && state != POWER);
  assign start_manual = restart ? reg_wdata[3] : manual_q;
  assign start_band = restart ? reg_wdata[8:4] : manual_band_q;
  assign start_icp = restart ? reg_wdata[14:9] : manual_icp_q;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state        <= OFF;
      timer        <= '0;
      ldo_en_q     <= 1'b0;
      band_q       <= 5'd16;
      icp_q        <= 6'd24;
      pre_sel_q    <= VPRE_MID;
      cal_fail_q   <= 1'b0;
      fail_cause   <= CAUSE_NONE;
      low_band     <= 5'd0;
      high_band    <= 5'd31;
      low_counted  <= 1'b0;
      high_counted <= 1'b0;
      search_count <= '0;
      log_length   <= '0;
      trim_lo      <= '0;
      trim_hi      <= '0;
      trim_delta   <= '0;
    end else if (start) begin
      cal_fail_q <= 1'b0;
      fail_cause <= CAUSE_NONE;
      pre_sel_q  <= VPRE_MID;
      timer      <= wait_cycles(preset_settle_q);
      if (start_manual) begin
        band_q <= start_band;
        icp_q  <= (start_icp < 6'd8) ? 6'd8 : start_icp;
        state  <= RELEASE_SETTLE;
      end else begin
        low_band     <= 5'd0;
        high_band    <= 5'd31;
        low_counted  <= 1'b0;
        high_counted <= 1'b0;
        log_length   <= '0;
        band_q       <= 5'd15;
        state        <= SEARCH_SETTLE;
      end
    end else begin
      if (timer != 16'd0)
        timer <= timer - 16'd1;

      case (state)
        OFF: begin
          ldo_en_q <= 1'b1;
          timer    <= wait_cycles(power_wait_q);
          state    <= POWER;
        end

        SEARCH_SETTLE:
          if (timer == 16'd0) begin
            timer <= 16'(search_window_q) - 16'd1;
            state <= SEARCH_COUNT;
          end

        SEARCH_COUNT:
          if (timer == 16'd0) begin
            low_band     <= next_low;
            high_band    <= next_high;
            low_counted  <= next_low_counted;
            high_counted <= next_high_counted;
            if (log_length < 3'd7)
              log_length <= log_length + 3'd1;
            timer <= wait_cycles(search_settle_q);
            if (band_gap > 5'd1) begin
              band_q <= mid_band;
              state  <= SEARCH_SETTLE;
            end else if (!next_low_counted) begin
              band_q <= next_low;
              state  <= SEARCH_SETTLE;
            end else if (!next_high_counted) begin
              band_q <= next_high;
              state  <= SEARCH_SETTLE;
            end else begin
              state <= SEARCH_PICK;
            end
          end

        SEARCH_PICK: begin
          band_q       <= picked_band;
          search_count <= picked_count;
          if (search_failed) begin
            cal_fail_q <= 1'b1;
            fail_cause <= CAUSE_SEARCH;
            state      <= FAIL;
          end else begin
            pre_sel_q <= VPRE_LO;
            timer     <= wait_cycles(preset_settle_q);
            state     <= TRIM_LO_SETTLE;
          end
        end

        TRIM_LO_SETTLE:
          if (timer == 16'd0) begin
            timer <= 16'(TRIM_WINDOW - 1);
            state <= TRIM_LO_COUNT;
          end

        TRIM_LO_COUNT:
          if (timer == 16'd0) begin
            trim_lo   <= window_count;
            pre_sel_q <= VPRE_MID;
            timer     <= wait_cycles(preset_settle_q);
            state     <= TRIM_MID_SETTLE;
          end

        TRIM_MID_SETTLE:
          if (timer == 16'd0) begin
            timer <= 16'(TRIM_WINDOW - 1);
            state <= TRIM_MID_COUNT;
          end

        TRIM_MID_COUNT:
          if (timer == 16'd0) begin
            pre_sel_q <= VPRE_HI;
            timer     <= wait_cycles(preset_settle_q);
            state     <= TRIM_HI_SETTLE;
          end

        TRIM_HI_SETTLE:
          if (timer == 16'd0) begin
            timer <= 16'(TRIM_WINDOW - 1);
            state <= TRIM_HI_COUNT;
          end

        TRIM_HI_COUNT:
          if (timer == 16'd0) begin
            trim_hi    <= window_count;
            trim_delta <= measured_delta;
            if (delta_legal)
              state <= TRIM_DIVIDE;
            else begin
              cal_fail_q <= 1'b1;
              fail_cause <= CAUSE_DELTA;
              pre_sel_q  <= VPRE_MID;
              state      <= FAIL;
            end
          end

        TRIM_DIVIDE:
          if (divide_step == 5'd0) begin
            pre_sel_q <= VPRE_MID;
            timer     <= wait_cycles(preset_settle_q);
            if (code_legal) begin
              // the pump compresses above this code, so a larger one buys little current
              icp_q <= (quotient > 17'(CODE_CEILING)) ? 6'(CODE_CEILING) : quotient[5:0];
              state <= RELEASE_SETTLE;
            end else begin
              cal_fail_q <= 1'b1;
              fail_cause <= CAUSE_CODE;
              state      <= FAIL;
            end
          end

        RELEASE_SETTLE:
          if (timer == 16'd0)
            state <= LOOP;

        default: ;
      endcase
    end

  // search counts and log, window start and trim arithmetic
  // These are always written before they are read, so they go without a reset, which saves a tie
  // cell on each flip-flop.
  logic search_counted;

  assign search_counted = !start && state == SEARCH_COUNT && timer == 16'd0;

  always_ff @(posedge ref_clk)
    if (search_counted) begin
      low_count  <= next_low_count;
      high_count <= next_high_count;
      if (log_length < 3'd7)
        search_log[log_length] <= {band_q, log_count};
    end

  always_ff @(posedge ref_clk)
    if (!start)
      case (state)
        SEARCH_SETTLE, TRIM_LO_SETTLE, TRIM_MID_SETTLE, TRIM_HI_SETTLE:
          if (timer == 16'd0)
            window_start <= cnt_count;

        TRIM_MID_COUNT:
          if (timer == 16'd0)
            trim_mid <= window_count;

        // round(A N / delta) as floor((2 A N + delta) / (2 delta))
        TRIM_HI_COUNT:
          if (timer == 16'd0) begin
            quotient    <= {1'b0, trim_product, 1'b0} + {3'b000, measured_delta};
            divisor     <= {measured_delta[9:0], 1'b0};
            remainder   <= '0;
            divide_step <= 5'(DIVIDE_STEPS);
          end

        TRIM_DIVIDE:
          if (divide_step != 5'd0) begin
            divide_step <= divide_step - 5'd1;
            if (remainder_shifted >= {1'b0, divisor}) begin
              remainder <= 11'(remainder_shifted - {1'b0, divisor});
              quotient  <= {quotient[15:0], 1'b1};
            end else begin
              remainder <= remainder_shifted[10:0];
              quotient  <= {quotient[15:0], 1'b0};
            end
          end

        default: ;
      endcase

  assign ldo_en   = ldo_en_q;
  assign band     = band_q;
  assign icp      = icp_q;
  assign pre_sel  = pre_sel_q;
  assign cal_fail = cal_fail_q;

  // loop release on the falling edge
  // The detector leaves reset with cp_en, so raising it half a period after a REF edge makes
  // the first compared pair a REF edge and its nearest DIV edge.
  logic preset_request;
  logic loop_request;
  logic pre_en_q;

  assign preset_request = state >= SEARCH_SETTLE && state != LOOP;
  assign loop_request = state == LOOP && !cal_fail_q;

  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      pre_en_q <= 1'b0;
      cp_en_q  <= 1'b0;
    end else begin
      pre_en_q <= preset_request;
      cp_en_q  <= loop_request;
    end

  assign pre_en = pre_en_q;
  assign cp_en  = cp_en_q;

  // lock detection
  // The CNT count is checked over the last 256 cycles at every 64-cycle step, from four
  // snapshots, so the phase step of acquisition delays LOCK by 64 cycles rather than a whole window.
  logic [7:0]  ref_count;
  logic [7:0]  count_difference;
  logic [7:0]  last_difference;
  logic [5:0]  step_count;
  logic [1:0]  steps_held;
  logic        count_in_range;
  logic [3:0][11:0] snapshot;
  logic [11:0] window_total;
  logic [11:0] lock_count;
  logic [11:0] lock_error;
  logic        lock_q;
  logic        lock_next;
  logic        lock_armed;
  logic        lock_rst_n;

  assign count_difference = ref_count - div_count;
  assign window_total = cnt_count - snapshot[3];
  assign lock_error = window_total - lock_target;
  assign count_in_range = lock_error == 12'd0 || lock_error == 12'd1 || lock_error == 12'hfff;
  assign lock_armed = loop_request && cp_en_q;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ref_count       <= '0;
      last_difference <= '0;
      step_count      <= '0;
      steps_held      <= '0;
      lock_count      <= '0;
    end else begin
      ref_count       <= ref_count + 8'd1;
      last_difference <= count_difference;
      if (!lock_armed || count_difference != last_difference) begin
        step_count <= '0;
        steps_held <= '0;
      end else begin
        step_count <= step_count + 6'd1;
        if (step_count == 6'd63) begin
          if (steps_held == 2'd3) begin
            lock_count <= window_total;
          end else begin
            steps_held <= steps_held + 2'd1;
          end
        end
      end
    end

  // snapshots, without reset like the search log
  always_ff @(posedge ref_clk)
    if (!lock_armed || count_difference != last_difference)
      snapshot[0] <= cnt_count;
    else if (step_count == 6'd63)
      snapshot <= {snapshot[2:0], cnt_count};

  always_comb begin
    lock_next = lock_q;
    if (!lock_armed || count_difference != last_difference)
      lock_next = 1'b0;
    else if (step_count == 6'd63 && steps_held == 2'd3)
      lock_next = count_in_range;
  end

  // The watchdog clears LOCK asynchronously because REF is not there to do it. Its clear is
  // released only after the sequencer has left LOOP, when lock_next is already low.
  assign lock_rst_n = ref_rst_n && !ref_lost_div;

  always_ff @(posedge ref_clk or negedge lock_rst_n)
    if (!lock_rst_n) lock_q <= 1'b0;
    else             lock_q <= lock_next;

  assign lock = lock_q;

  // sticky REF_LOST
  // STATUS reads the watchdog flag directly as well, so REF_LOST shows while REF is stopped.
  logic ref_lost_held;
  logic ref_lost_clear;
  logic ref_lost;

  assign ref_lost_clear = reg_sel && reg_write && reg_addr == ADDR_STATUS && reg_wdata[14];

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)          ref_lost_held <= 1'b0;
    else if (ref_returned)   ref_lost_held <= 1'b1;
    else if (ref_lost_clear) ref_lost_held <= 1'b0;

  assign ref_lost = ref_lost_held || ref_lost_div;

  // read port, combinational from reg_addr
  logic [15:0] log_entry;
  logic [15:0] delta_entry;
  assign delta_entry = {{2{trim_delta[13]}}, trim_delta};
  assign log_entry = (log_index_q < log_length) ? search_log[log_index_q] : 16'd0;

  logic [15:0] dcc_rdata;
  logic        dcc_addressed;

  assign dcc_addressed = reg_addr[4:3] == 2'b10;

  always_comb
    case (reg_addr)
      ADDR_STATUS:        reg_rdata = {1'b0, ref_lost, cp_en_q, band_q, fail_cause, cal_fail_q, lock_q, state};
      ADDR_CODES:         reg_rdata = {5'd0, log_length, 2'b00, icp_q};
      ADDR_SEARCH_COUNT:  reg_rdata = {4'd0, search_count};
      ADDR_TRIM_LO:       reg_rdata = {4'd0, trim_lo};
      ADDR_TRIM_HI:       reg_rdata = {4'd0, trim_hi};
      ADDR_TRIM_DELTA:    reg_rdata = delta_entry;
      ADDR_CONTROL:       reg_rdata = {1'b0, manual_icp_q, manual_band_q, manual_q, 1'b0, nsel_q};
      ADDR_TRIM_A:        reg_rdata = {4'd0, trim_a_q};
      ADDR_SEARCH_WINDOW: reg_rdata = {9'd0, search_window_q};
      ADDR_POWER_WAIT:    reg_rdata = power_wait_q;
      ADDR_SEARCH_SETTLE: reg_rdata = search_settle_q;
      ADDR_PRESET_SETTLE: reg_rdata = preset_settle_q;
      ADDR_LOG_INDEX:     reg_rdata = {13'd0, log_index_q};
      ADDR_LOG_DATA:      reg_rdata = log_entry;
      ADDR_LOCK_COUNT:    reg_rdata = {4'd0, lock_count};
      ADDR_LOCK_DIFF:     reg_rdata = {8'd0, count_difference};
      default:            reg_rdata = dcc_addressed ? dcc_rdata : 16'd0;
    endcase

  // duty-cycle calibration, registers from 0x10
  logic dcc_write;

  assign dcc_write = reg_sel && reg_write && dcc_addressed;

  dcc duty (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .lock(lock_q), .cmp(dcc_cmp),
    .reg_write(dcc_write), .reg_addr(reg_addr[2:0]), .reg_wdata(reg_wdata), .reg_rdata(dcc_rdata),
    .ddet_en(ddet_en), .sel(sel), .chop(chop), .zero(zero), .trim(trim),
    .code_i(dcc_i), .code_ib(dcc_ib), .code_q(dcc_q), .code_qb(dcc_qb),
    .done(dcc_done), .fail(dcc_fail)
  );

endmodule
