module dcc (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        lock,
  input  logic        cmp,
  input  logic        reg_write,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        ddet_en,
  output logic [1:0]  sel,
  output logic        chop,
  output logic        zero,
  output logic [6:0]  trim,
  output logic [5:0]  code_i,
  output logic [5:0]  code_ib,
  output logic [5:0]  code_q,
  output logic [5:0]  code_qb,
  output logic        done,
  output logic        fail
);

  // states
  localparam logic [2:0] IDLE         = 3'd0;
  localparam logic [2:0] SETTLE       = 3'd1;
  localparam logic [2:0] DECIDE       = 3'd2;
  localparam logic [2:0] TRACK_SETTLE = 3'd3;
  localparam logic [2:0] TRACK_DECIDE = 3'd4;

  // register addresses, offsets from 0x10
  localparam logic [2:0] ADDR_CONTROL  = 3'd0;
  localparam logic [2:0] ADDR_MANUAL_I = 3'd1;
  localparam logic [2:0] ADDR_MANUAL_Q = 3'd2;
  localparam logic [2:0] ADDR_CODES_I  = 3'd3;
  localparam logic [2:0] ADDR_CODES_Q  = 3'd4;
  localparam logic [2:0] ADDR_STATUS   = 3'd5;

  // The reference divider of ddet settles in about 1.3 us after EN rises.
  localparam int ENABLE_WAIT    = 400;
  localparam int CODE_WAIT      = 160;
  localparam int TRIM_WAIT      = 16;
  localparam int TRACK_WAIT     = 16;
  localparam int VOTES          = 15;
  localparam int PAIR_VOTES     = 127;
  localparam int TRACK_VOTES    = 16;
  localparam int TRACK_HIGH     = 24;
  localparam int TRACK_LOW      = 8;
  localparam int TRACK_MAJORITY = 9;

  localparam logic [6:0] TRIM_MIDDLE     = 7'd64;
  localparam logic [3:0] DEAD_BAND_RESET = 4'd2;

  // lock synchroniser
  // The watchdog clears LOCK asynchronously, and REF can return with its first edge close to that
  // clear, so only this pair sees LOCK move.
  logic [1:0] lock_pipe;
  logic       locked;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) lock_pipe <= 2'b00;
    else        lock_pipe <= {lock_pipe[0], lock};

  assign locked = lock_pipe[1];

  // comparator sample
  // CMP settles a few hundred ps after the rising REF edge that makes the decision and holds until
  // the next one, so it is sampled on the falling edge, half a period clear of both.
  logic cmp_sample;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) cmp_sample <= 1'b0;
    else        cmp_sample <= cmp;

  // registers
  logic            cal_en_q;
  logic            track_en_q;
  logic            manual_q;
  logic [3:0]      dead_band_q;
  logic [3:0][5:0] manual_code;
  logic            control_write;
  logic            recalibrate;

  assign control_write = reg_write && reg_addr == ADDR_CONTROL;
  assign recalibrate = control_write && reg_wdata[3];

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      cal_en_q    <= 1'b1;
      track_en_q  <= 1'b1;
      manual_q    <= 1'b0;
      dead_band_q <= DEAD_BAND_RESET;
      manual_code <= '0;
    end else if (reg_write) begin
      case (reg_addr)
        // a recalibration strobe only sets the enable, so that writing it alone never stops calibration
        ADDR_CONTROL:
          if (reg_wdata[3])
            cal_en_q <= 1'b1;
          else begin
            cal_en_q    <= reg_wdata[0];
            track_en_q  <= reg_wdata[1];
            manual_q    <= reg_wdata[2];
            dead_band_q <= reg_wdata[7:4];
          end
        ADDR_MANUAL_I: manual_code[1:0] <= {reg_wdata[13:8], reg_wdata[5:0]};
        ADDR_MANUAL_Q: manual_code[3:2] <= {reg_wdata[13:8], reg_wdata[5:0]};
        default: ;
      endcase
    end

  // sequencer
  logic [2:0]      state;
  logic [8:0]      timer;
  logic [6:0]      taken;
  logic [7:0]      votes;
  logic            nulling;
  logic [1:0]      target;
  logic            chop_q;
  logic [6:0]      found;
  logic [6:0]      probe_bit;
  logic            bottom;
  logic [5:0]      kept_votes;
  logic [5:0]      dropped_votes;
  logic [4:0]      first_votes;
  logic            pairing;
  logic            pair_upper;
  logic [7:0]      lower_votes;
  logic [6:0]      trim_q;
  logic [3:0][5:0] code_q_all;
  logic            done_q;
  logic [4:0]      fail_mask;

  // one decision and the votes of a probe
  // A probe takes a window in each CHOP state and sums their votes. With ZERO high a vote asks for
  // a higher trim, and in a tracking window with CHOP high it asks for a lower code.
  logic       tracking_window;
  logic       vote;
  logic [7:0] votes_next;
  logic       last_vote;
  logic       up;

  assign tracking_window = state == TRACK_DECIDE;
  assign vote = (chop_q && (nulling || tracking_window)) ? !cmp_sample : cmp_sample;
  assign votes_next = votes + {7'd0, vote};
  assign last_vote = taken == (pairing ? 7'(PAIR_VOTES - 1) : 7'(VOTES - 1));
  assign up = votes_next > 8'(VOTES);

  // binary search step
  logic [6:0] trial;
  logic [6:0] full_scale;
  logic [6:0] kept;
  logic       search_end;
  logic       need_bottom;
  logic [6:0] result;
  logic       search_failed;

  assign trial = found | probe_bit;
  assign full_scale = nulling ? 7'h7F : 7'h3F;
  assign kept = up ? trial : found;
  assign need_bottom = !bottom && probe_bit == 7'd1 && kept == 7'd0;
  assign search_end = bottom || (probe_bit == 7'd1 && !need_bottom);
  assign result = bottom ? 7'd0 : kept;
  assign search_failed = bottom ? !up : kept == full_scale;

  // final pair
  // A search ends on a code that rose and the code above it that fell. Each count sums both CHOP
  // states, so the code whose count lies nearer half is kept and the trim's residual cancels. The
  // trim takes the search's own counts. An output measures its pair again with longer windows,
  // because 15 votes a state saturate and leave the choice near half a step to a few votes.
  logic [5:0] low_votes;
  logic [5:0] high_votes;
  logic [6:0] pair_votes;
  logic [6:0] picked;
  logic [8:0] pair_total;
  logic [5:0] paired_code;

  assign low_votes = up ? votes_next[5:0] : kept_votes;
  assign high_votes = up ? dropped_votes : votes_next[5:0];
  assign pair_votes = {1'b0, low_votes} + {1'b0, high_votes};
  assign picked = (!search_failed && pair_votes > 7'(2 * VOTES)) ? result + 7'd1 : result;
  assign pair_total = {1'b0, lower_votes} + {1'b0, votes_next};
  assign paired_code = (pair_total > 9'(2 * PAIR_VOTES)) ? found[5:0] : found[5:0] - 6'd1;

  // tracking windows
  // The null sums both windows. An output is tested with the trim a dead band above its null, so
  // CHOP low asks whether the mean lies a dead band above the threshold and CHOP high whether it
  // lies a dead band below, and a code whose crossing lies within the band holds still.
  logic       track_last;
  logic [6:0] trim_moved;
  logic [5:0] code_now;
  logic [5:0] code_moved;
  logic       trim_up;
  logic       trim_down;
  logic       code_up;
  logic       code_down;
  logic [7:0] band_sum;
  logic [6:0] trim_band;

  assign track_last = taken == 7'(TRACK_VOTES - 1);
  assign trim_up = votes_next >= 8'(TRACK_HIGH);
  assign trim_down = votes_next <= 8'(TRACK_LOW);
  assign code_up = first_votes >= 5'(TRACK_MAJORITY) && votes_next < 8'(TRACK_MAJORITY);
  assign code_down = votes_next >= 8'(TRACK_MAJORITY) && first_votes < 5'(TRACK_MAJORITY);
  assign code_now = code_q_all[target];
  assign band_sum = {1'b0, trim_q} + {4'd0, dead_band_q};
  assign trim_band = band_sum[7] ? 7'h7F : band_sum[6:0];

  always_comb begin
    trim_moved = trim_q;
    if (trim_up && trim_q != 7'h7F)
      trim_moved = trim_q + 7'd1;
    else if (trim_down && trim_q != 7'h00)
      trim_moved = trim_q - 7'd1;
  end

  always_comb begin
    code_moved = code_now;
    if (code_up && code_now != 6'h3F)
      code_moved = code_now + 6'd1;
    else if (code_down && code_now != 6'h00)
      code_moved = code_now - 6'd1;
  end

  // start and stop
  logic calibrating;
  logic tracking;
  logic start_calibration;
  logic start_tracking;
  logic stop;

  assign calibrating = state == SETTLE || state == DECIDE;
  assign tracking = state == TRACK_SETTLE || state == TRACK_DECIDE;
  assign start_calibration = state == IDLE && locked && !manual_q && cal_en_q && !done_q;
  assign start_tracking = state == IDLE && locked && !manual_q && !recalibrate && track_en_q
                          && (done_q || !cal_en_q);
  assign stop = !locked || manual_q || recalibrate || (calibrating && !cal_en_q)
                || (tracking && (!track_en_q || (cal_en_q && !done_q)));

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      taken        <= '0;
      votes        <= '0;
      nulling      <= 1'b0;
      target       <= '0;
      chop_q       <= 1'b0;
      found        <= '0;
      probe_bit    <= '0;
      bottom       <= 1'b0;
      kept_votes    <= '0;
      dropped_votes <= '0;
      first_votes   <= '0;
      pairing       <= 1'b0;
      pair_upper    <= 1'b0;
      lower_votes   <= '0;
      trim_q       <= TRIM_MIDDLE;
      code_q_all   <= '0;
      done_q       <= 1'b0;
      fail_mask    <= '0;
    end else begin
      if (manual_q)
        code_q_all <= manual_code;
      if (recalibrate)
        done_q <= 1'b0;

      if (timer != 9'd0)
        timer <= timer - 9'd1;

      if (stop && state != IDLE) begin
        state <= IDLE;
      end else
        case (state)
          IDLE:
            if (start_calibration) begin
              fail_mask <= '0;
              nulling   <= 1'b1;
              target    <= '0;
              chop_q    <= 1'b0;
              found     <= '0;
              probe_bit <= 7'h40;
              bottom    <= 1'b0;
              pairing   <= 1'b0;
              votes     <= '0;
              timer     <= 9'(ENABLE_WAIT - 1);
              state     <= SETTLE;
            end else if (start_tracking) begin
              nulling <= 1'b1;
              chop_q  <= 1'b0;
              votes   <= '0;
              timer   <= 9'(ENABLE_WAIT - 1);
              state   <= TRACK_SETTLE;
            end

          SETTLE:
            if (timer == 9'd0) begin
              taken <= '0;
              state <= DECIDE;
            end

          DECIDE:
            if (!last_vote) begin
              taken <= taken + 7'd1;
              votes <= votes_next;
            end else if (!chop_q) begin
              votes  <= votes_next;
              chop_q <= 1'b1;
              timer  <= nulling ? 9'(TRIM_WAIT - 1) : 9'(CODE_WAIT - 1);
              state  <= SETTLE;
            end else begin
              chop_q <= 1'b0;
              votes  <= '0;
              state  <= SETTLE;
              timer  <= nulling ? 9'(TRIM_WAIT - 1) : 9'(CODE_WAIT - 1);
              if (up)
                kept_votes <= votes_next[5:0];
              else
                dropped_votes <= votes_next[5:0];

              if (pairing && !pair_upper) begin
                lower_votes <= votes_next;
                found       <= found + 7'd1;
                pair_upper  <= 1'b1;
              end else if (!pairing && !search_end) begin
                found     <= kept;
                probe_bit <= probe_bit >> 1;
                bottom    <= need_bottom;
              end else if (!pairing && nulling) begin
                if (search_failed)
                  fail_mask <= fail_mask | 5'd1;
                trim_q    <= picked;
                nulling   <= 1'b0;
                target    <= '0;
                timer     <= 9'(CODE_WAIT - 1);
                found     <= '0;
                probe_bit <= 7'h20;
                bottom    <= 1'b0;
              end else if (!pairing && !search_failed) begin
                found      <= result;
                probe_bit  <= '0;
                bottom     <= 1'b0;
                pairing    <= 1'b1;
                pair_upper <= 1'b0;
              end else begin
                if (!pairing)
                  fail_mask <= fail_mask | 5'(5'd2 << target);
                code_q_all[target] <= pairing ? paired_code : result[5:0];
                pairing   <= 1'b0;
                found     <= '0;
                probe_bit <= 7'h20;
                bottom    <= 1'b0;
                target    <= target + 2'd1;
                if (target == 2'd3) begin
                  done_q <= 1'b1;
                  if (track_en_q) begin
                    nulling <= 1'b1;
                    timer   <= 9'(TRACK_WAIT - 1);
                    state   <= TRACK_SETTLE;
                  end else
                    state <= IDLE;
                end
              end
            end

          TRACK_SETTLE:
            if (timer == 9'd0) begin
              taken <= '0;
              state <= TRACK_DECIDE;
            end

          TRACK_DECIDE:
            if (!track_last) begin
              taken <= taken + 7'd1;
              votes <= votes_next;
            end else if (!chop_q) begin
              first_votes <= votes_next[4:0];
              votes  <= nulling ? votes_next : 8'd0;
              chop_q <= 1'b1;
              timer  <= 9'(TRACK_WAIT - 1);
              state  <= TRACK_SETTLE;
            end else begin
              // a moved code has a whole round of the other outputs to settle before its next window
              if (nulling)
                trim_q <= trim_moved;
              else begin
                code_q_all[target] <= code_moved;
                target <= target + 2'd1;
              end
              nulling <= !nulling && target == 2'd3;
              chop_q  <= 1'b0;
              votes   <= '0;
              timer   <= 9'(TRACK_WAIT - 1);
              state   <= TRACK_SETTLE;
            end

          default: state <= IDLE;
        endcase
    end

  // outputs
  // The adjuster under search takes the trial code, and the stored code returns as soon as a
  // search stops.
  logic       searching_code;
  logic [5:0] trial_code;

  assign searching_code = calibrating && !nulling;
  assign trial_code = trial[5:0];

  assign ddet_en = state != IDLE;
  assign zero    = ddet_en && nulling;
  assign chop    = ddet_en && chop_q;
  assign sel     = target;
  assign trim    = (calibrating && nulling) ? trial : (tracking && !nulling) ? trim_band : trim_q;
  assign code_i  = (searching_code && target == 2'd0) ? trial_code : code_q_all[0];
  assign code_ib = (searching_code && target == 2'd1) ? trial_code : code_q_all[1];
  assign code_q  = (searching_code && target == 2'd2) ? trial_code : code_q_all[2];
  assign code_qb = (searching_code && target == 2'd3) ? trial_code : code_q_all[3];
  assign done    = done_q;
  assign fail    = fail_mask != 5'd0;

  // read port
  logic [15:0] manual_i_word;
  logic [15:0] manual_q_word;
  logic [15:0] codes_i_word;
  logic [15:0] codes_q_word;
  logic [15:0] status_word;

  assign manual_i_word = {2'b00, manual_code[1], 2'b00, manual_code[0]};
  assign manual_q_word = {2'b00, manual_code[3], 2'b00, manual_code[2]};
  assign codes_i_word = {2'b00, code_q_all[1], 2'b00, code_q_all[0]};
  assign codes_q_word = {2'b00, code_q_all[3], 2'b00, code_q_all[2]};
  assign status_word = {tracking, calibrating, fail_mask, fail, done_q, trim_q};

  always_comb
    case (reg_addr)
      ADDR_CONTROL:  reg_rdata = {8'd0, dead_band_q, 1'b0, manual_q, track_en_q, cal_en_q};
      ADDR_MANUAL_I: reg_rdata = manual_i_word;
      ADDR_MANUAL_Q: reg_rdata = manual_q_word;
      ADDR_CODES_I:  reg_rdata = codes_i_word;
      ADDR_CODES_Q:  reg_rdata = codes_q_word;
      ADDR_STATUS:   reg_rdata = status_word;
      default:       reg_rdata = 16'd0;
    endcase

endmodule
