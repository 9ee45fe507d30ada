// Training sequencer of one lane

module iwashi_train_lane (
  input  logic        clk,
  input  logic        rst,

  // Group control
  input  logic        clear,           // back to the reset codes and state
  input  logic        start,
  input  logic        abort,
  input  logic [2:0]  abort_reason,
  input  logic        tick_us,
  input  logic [5:0]  vt_start,
  input  logic [15:0] timeout_cal,
  input  logic [15:0] timeout_stream,
  input  logic [15:0] timeout_eye,
  input  logic [15:0] timeout_fine,
  input  logic [15:0] timeout_align,

  // Register writes
  input  logic        write_codes,
  input  logic        write_trims,
  input  logic [31:0] write_data,

  // Meter in the common receive clock
  output logic        meter_request,
  input  logic        meter_done,
  input  logic [11:0] meter_errors,
  input  logic [9:0]  meter_errors_a1,
  input  logic [9:0]  meter_errors_a0,
  input  logic [9:0]  meter_errors_b1,
  input  logic [9:0]  meter_errors_b0,
  input  logic [9:0]  meter_ones_a1,
  input  logic [9:0]  meter_ones_a0,
  input  logic [9:0]  meter_ones_b1,
  input  logic [9:0]  meter_ones_b0,
  input  logic        meter_aligned,
  input  logic [3:0]  meter_rotation,

  // Lane codes
  output logic [2:0]  bst,
  output logic [5:0]  vt,
  output logic [3:0]  delay,
  output logic [29:0] trim,
  output logic        cal,
  output logic        sel,
  output logic [3:0]  shift,
  output logic        fifo_reset,

  // Status
  output logic [31:0] codes_word,
  output logic [31:0] trims_word,
  output logic [31:0] status_word,
  output logic [31:0] window_word,
  output logic        trained,
  output logic        flagged,
  output logic        done
);
  // Reasons
  localparam logic [2:0] REASON_NONE    = 3'd0;
  localparam logic [2:0] REASON_RAIL    = 3'd1;
  localparam logic [2:0] REASON_LOCK    = 3'd2;
  localparam logic [2:0] REASON_RANGE   = 3'd3;
  localparam logic [2:0] REASON_EMPTY   = 3'd4;
  localparam logic [2:0] REASON_TIMEOUT = 3'd5;

  // Loops
  localparam logic [2:0] LOOP_NONE  = 3'd0;
  localparam logic [2:0] LOOP_CAL   = 3'd1;
  localparam logic [2:0] LOOP_EYE   = 3'd2;
  localparam logic [2:0] LOOP_DELAY = 3'd4;
  localparam logic [2:0] LOOP_VT    = 3'd5;
  localparam logic [2:0] LOOP_ALIGN = 3'd6;

  // Knobs of the window search
  localparam logic [1:0] KNOB_VT    = 2'd0;
  localparam logic [1:0] KNOB_DELAY = 2'd1;

  // Errors that a window search counts
  localparam logic [1:0] COUNT_ALL    = 2'd0;   // every bit, after the barrel shift
  localparam logic [1:0] COUNT_OUTER  = 2'd1;   // g0 of both phases, which only the outer slicers move

  // States
  localparam logic [4:0] S_IDLE          = 5'd0;
  localparam logic [4:0] S_CAL_START     = 5'd1;
  localparam logic [4:0] S_CAL_STEP      = 5'd2;
  localparam logic [4:0] S_CAL_ENDS      = 5'd3;
  localparam logic [4:0] S_EYE_START     = 5'd4;
  localparam logic [4:0] S_EYE_BOOST     = 5'd5;
  localparam logic [4:0] S_EYE_SCORE     = 5'd6;
  localparam logic [4:0] S_DELAY_START   = 5'd7;
  localparam logic [4:0] S_EYE_WAIT      = 5'd8;
  localparam logic [4:0] S_DELAY         = 5'd9;
  localparam logic [4:0] S_FIFO_RESET    = 5'd10;
  localparam logic [4:0] S_VT_AGAIN      = 5'd11;
  localparam logic [4:0] S_VT_SET        = 5'd12;
  localparam logic [4:0] S_ALIGN         = 5'd13;
  localparam logic [4:0] S_ALIGN_CHECK   = 5'd14;
  localparam logic [4:0] S_TRAINED       = 5'd15;
  localparam logic [4:0] S_STOPPED       = 5'd16;
  localparam logic [4:0] S_MEASURE       = 5'd17;
  localparam logic [4:0] S_MEASURE_WAIT  = 5'd18;
  localparam logic [4:0] S_WIN_START     = 5'd19;
  localparam logic [4:0] S_WIN_TEST      = 5'd20;
  localparam logic [4:0] S_WIN_COARSE    = 5'd21;
  localparam logic [4:0] S_WIN_LOW       = 5'd22;
  localparam logic [4:0] S_WIN_LOW_STEP  = 5'd23;
  localparam logic [4:0] S_WIN_HIGH      = 5'd24;
  localparam logic [4:0] S_WIN_HIGH_STEP = 5'd25;
  localparam logic [4:0] S_WIN_PICK      = 5'd26;

  localparam logic [9:0] HALF_SAMPLES = 10'd256;   // 64 words of 8 symbols a phase, halved
  localparam logic [7:0] CODE_WAIT    = 8'd8;      // clk cycles from a code change to the request
  localparam logic [7:0] FIFO_WAIT    = 8'd64;     // clk cycles from a FIFO reset to the first request
  localparam logic [7:0] FIFO_DELAY   = 8'd24;     // clk cycles for the walk of 15 steps and its synchroniser

  logic [4:0]  state, resume;
  logic [2:0]  loop;
  logic [15:0] loop_time;
  logic [7:0]  wait_count;

  // Good codes
  logic [2:0]  bst_good;
  logic [5:0]  vt_good;
  logic [3:0]  delay_good;
  logic [4:0]  trim_good [6];
  logic        cal_manual, sel_manual;

  // Trials
  logic        calibrating;
  logic        cal_zero;           // zero slicers with the decode in normal mode, then the outer ones
  logic [4:0]  cal_bit;
  logic [4:0]  cal_code [6];       // ap, az, an, bp, bz, bn
  logic        eye_running;
  logic        stream_wait;        // waiting for the far transmitter's PRBS before the eye search
  logic [2:0]  boost_trial;
  logic        probing;
  logic [1:0]  knob;
  logic signed [7:0] probe;

  // Window search
  logic        window_found;
  logic [1:0]  window_coarse;      // coarse step as a power of two: 8 for VT, 2 for delay
  logic signed [7:0] window_start, window_max, window_centre, window_good, window_bad, window_low, window_high;
  logic [2:0]  window_steps, window_limit;
  logic [2:0]  coarse_index, run_start, run_length, best_start, best_length;
  logic [4:0]  window_return;

  // Eye search results
  logic [6:0]  best_width;
  logic [2:0]  best_boost;
  logic [5:0]  best_low, best_high;
  logic        eye_seen;
  logic [3:0]  delay_low, delay_high;

  // Meter results
  logic        request, done_seen, done_previous;
  logic [1:0]  window_count;
  logic        clean;
  logic        stream_valid;
  logic [9:0]  ones [4];           // a1, a0, b1, b0
  logic        aligned;
  logic [3:0]  rotation;

  logic [2:0]  reason;
  logic [5:0]  range_flags;

  // Compares taken a cycle ahead
  logic        expired, low_done, high_done, window_wider, window_some;

  iwashi_sync_bit done_sync (.clk(clk), .rst(rst), .d(meter_done), .q(done_seen));

  assign meter_request = request;

  function automatic logic [15:0] loop_limit(input logic [2:0] loop_code, input logic waiting);
    case (loop_code)
      LOOP_CAL:   return timeout_cal;
      LOOP_EYE:   return waiting ? timeout_stream : timeout_eye;
      LOOP_ALIGN: return timeout_align;
      default:    return timeout_fine;
    endcase
  endfunction

  // Tell whether two window codes lie a step or less apart
  function automatic logic close(input logic signed [7:0] upper, input logic signed [7:0] lower);
    return upper - lower <= 8'sd1;
  endfunction

  // Pick each slicer's ones in calibration
  // With sel low, b1 of each phase is its zero slicer's t1. With sel high, b1 is t2 and b0 is t0.
  logic [9:0] slicer_ones [6];
  wire  [5:0] cal_mask = cal_zero ? 6'b010010 : 6'b101101;

  always_comb begin
    slicer_ones[0] = ones[0];
    slicer_ones[1] = ones[0];
    slicer_ones[2] = ones[1];
    slicer_ones[3] = ones[2];
    slicer_ones[4] = ones[2];
    slicer_ones[5] = ones[3];
  end
  wire signed [7:0] window_mid_low  = (window_good + window_bad) >>> 1;
  wire [6:0] window_width = 7'(window_high - window_low) + 7'd1;
  wire signed [7:0] pick_centre = (8'(best_start) + 8'((best_length - 3'd1) >> 1) + 8'sd1) <<< window_coarse;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      state <= S_IDLE;
      resume <= S_IDLE;
      loop <= LOOP_NONE;
      loop_time <= '0;
      wait_count <= '0;
      bst_good <= 3'd0;
      vt_good <= 6'd24;
      delay_good <= 4'd8;
      for (int i = 0; i < 6; i++) trim_good[i] <= 5'd16;
      cal_manual <= 1'b0;
      sel_manual <= 1'b0;
      shift <= '0;
      calibrating <= 1'b0;
      cal_zero <= 1'b0;
      cal_bit <= '0;
      for (int i = 0; i < 6; i++) cal_code[i] <= 5'd16;
      eye_running <= 1'b0;
      stream_wait <= 1'b0;
      boost_trial <= '0;
      probing <= 1'b0;
      knob <= KNOB_VT;
      probe <= '0;
      window_coarse <= 2'd3;
      window_found <= 1'b0;
      window_start <= '0;
      window_centre <= '0;
      window_max <= '0;
      window_good <= '0;
      window_bad <= '0;
      window_low <= '0;
      window_high <= '0;
      window_steps <= '0;
      window_limit <= '0;
      coarse_index <= '0;
      run_start <= '0;
      run_length <= '0;
      best_start <= '0;
      best_length <= '0;
      window_return <= S_IDLE;
      best_width <= '0;
      best_boost <= '0;
      best_low <= '0;
      best_high <= '0;
      eye_seen <= 1'b0;
      delay_low <= '0;
      delay_high <= '0;
      request <= 1'b0;
      done_previous <= 1'b0;
      clean <= 1'b1;
      stream_valid <= 1'b1;
      for (int i = 0; i < 4; i++) ones[i] <= '0;
      window_count <= COUNT_ALL;
      aligned <= 1'b0;
      rotation <= '0;
      reason <= REASON_NONE;
      range_flags <= '0;
      trained <= 1'b0;
      flagged <= 1'b0;
      done <= 1'b0;
      fifo_reset <= 1'b0;
      expired <= 1'b0;
      low_done <= 1'b0;
      high_done <= 1'b0;
      window_wider <= 1'b0;
      window_some <= 1'b0;
    end else begin : step
      // Loop, loop time and stream wait as they will be in the next cycle
      logic [2:0]  loop_next;
      logic [15:0] time_next;
      logic        wait_next;

      loop_next = loop;
      time_next = (tick_us && loop_time != 16'hFFFF) ? loop_time + 16'd1 : loop_time;
      wait_next = stream_wait;
      done_previous <= done_seen;

      // Take register writes
      if (write_codes) begin
        bst_good   <= write_data[2:0];
        vt_good    <= write_data[13:8];
        delay_good <= write_data[19:16];
        cal_manual <= write_data[24];
        sel_manual <= write_data[25];
        shift      <= write_data[31:28];
      end
      if (write_trims)
        for (int i = 0; i < 6; i++) trim_good[i] <= write_data[5*i +: 5];

      if (clear) begin
        state <= S_IDLE;
        loop_next = LOOP_NONE;
        bst_good <= 3'd0;
        vt_good <= vt_start;
        delay_good <= 4'd8;
        for (int i = 0; i < 6; i++) trim_good[i] <= 5'd16;
        cal_manual <= 1'b0;
        sel_manual <= 1'b0;
        shift <= '0;
        calibrating <= 1'b0;
        cal_zero <= 1'b0;
        eye_running <= 1'b0;
        wait_next = 1'b0;
        probing <= 1'b0;
        reason <= REASON_NONE;
        range_flags <= '0;
        trained <= 1'b0;
        flagged <= 1'b0;
        done <= 1'b0;
        fifo_reset <= 1'b0;
      end else if (abort && !done) begin
        state <= S_STOPPED;
        calibrating <= 1'b0;
        eye_running <= 1'b0;
        wait_next = 1'b0;
        probing <= 1'b0;
        flagged <= 1'b1;
        reason <= abort_reason;
        done <= 1'b1;
        fifo_reset <= 1'b0;
      end else if (expired && !done) begin
        // Stop at the last good codes when a loop runs out of time
        state <= S_STOPPED;
        calibrating <= 1'b0;
        eye_running <= 1'b0;
        wait_next = 1'b0;
        probing <= 1'b0;
        flagged <= 1'b1;
        reason <= (loop == LOOP_EYE && !eye_seen) ? REASON_EMPTY : REASON_TIMEOUT;
        done <= 1'b1;
        fifo_reset <= 1'b0;
      end else begin
        case (state)
          S_IDLE:
            if (start) begin
              state <= S_CAL_START;
              fifo_reset <= 1'b1;
            end

          // Trim at VT 0 with the input tied to ref, the zero slicers first with the decode in normal mode
          S_CAL_START: begin
            fifo_reset <= 1'b0;
            loop_next = LOOP_CAL;
            time_next = '0;
            calibrating <= 1'b1;
            cal_zero <= 1'b1;
            cal_bit <= 5'b10000;
            for (int i = 0; i < 6; i++) cal_code[i] <= 5'b10000;
            resume <= S_CAL_STEP;
            wait_count <= FIFO_WAIT;
            state <= S_MEASURE;
          end

          S_CAL_STEP: begin
            // A slicer that still reads mostly ones decides 1 too often, so it keeps the trial bit
            for (int i = 0; i < 6; i++)
              if (cal_mask[i])
                cal_code[i] <= ((slicer_ones[i] <= HALF_SAMPLES) ? (cal_code[i] & ~cal_bit) : cal_code[i])
                               | (cal_bit >> 1);
            cal_bit <= cal_bit >> 1;
            if (cal_bit == 5'b00001) begin
              state <= S_CAL_ENDS;
            end else begin
              resume <= S_CAL_STEP;
              wait_count <= CODE_WAIT;
              state <= S_MEASURE;
            end
          end

          // Measure the final codes once more, and flag a slicer that keeps its sign at an end code
          S_CAL_ENDS: begin
            if (cal_bit == 5'b00000) begin
              cal_bit <= 5'b11111;
              resume <= S_CAL_ENDS;
              wait_count <= CODE_WAIT;
              state <= S_MEASURE;
            end else begin
              for (int i = 0; i < 6; i++)
                if (cal_mask[i]) begin
                  if ((cal_code[i] == 5'd31 && slicer_ones[i] > HALF_SAMPLES)
                      || (cal_code[i] == 5'd0 && slicer_ones[i] <= HALF_SAMPLES))
                    range_flags[i] <= 1'b1;
                  trim_good[i] <= cal_code[i];
                end
              if (cal_zero) begin
                // Go on to the outer slicers, with the decode passing (t2, t0)
                cal_zero <= 1'b0;
                cal_bit <= 5'b10000;
                resume <= S_CAL_STEP;
                wait_count <= CODE_WAIT;
                state <= S_MEASURE;
              end else if (range_flags[1] || range_flags[4]) begin
                // Stop a lane whose zero slicer is beyond range, since it decides the msb of every symbol
                calibrating <= 1'b0;
                flagged <= 1'b1;
                reason <= REASON_RANGE;
                done <= 1'b1;
                state <= S_STOPPED;
              end else begin
                calibrating <= 1'b0;
                state <= S_EYE_START;
              end
            end
          end

          // Wait for the far transmitter's PRBS at mid delay, trying each boost code in turn
          S_EYE_START: begin
            if (range_flags != 6'd0 && !flagged) begin
              flagged <= 1'b1;
              reason <= REASON_RANGE;
            end
            loop_next = LOOP_EYE;
            time_next = '0;
            wait_next = 1'b1;
            eye_running <= 1'b1;
            eye_seen <= 1'b0;
            boost_trial <= 3'd0;
            resume <= S_EYE_WAIT;
            wait_count <= CODE_WAIT;
            state <= S_MEASURE;
          end

          // Start the eye search once a whole point has seen the stream valid
          // A boost code scored while the far transmitter still sent zeros would never be searched again.
          S_EYE_WAIT:
            if (stream_valid) begin
              wait_next = 1'b0;
              time_next = '0;
              boost_trial <= 3'd0;
              best_width <= '0;
              state <= S_EYE_BOOST;
            end else begin
              boost_trial <= boost_trial + 3'd1;
              resume <= S_EYE_WAIT;
              wait_count <= CODE_WAIT;
              state <= S_MEASURE;
            end

          S_EYE_BOOST: begin
            knob <= KNOB_VT;
            window_count <= COUNT_OUTER;
            window_start <= 8'(vt_start);
            window_max <= 8'sd63;
            window_limit <= 3'd6;
            window_coarse <= 2'd3;
            window_return <= S_EYE_SCORE;
            state <= S_WIN_START;
          end

          S_EYE_SCORE: begin
            if (window_wider) begin
              best_width <= window_width;
              best_boost <= boost_trial;
              best_low <= window_low[5:0];
              best_high <= window_high[5:0];
              eye_seen <= 1'b1;
            end
            if (boost_trial != 3'd7) begin
              boost_trial <= boost_trial + 3'd1;
              state <= S_EYE_BOOST;
            end else if (best_width == 7'd0 && !window_some) begin
              // Wait for a transmitter that has not started, until the loop's time-out
              boost_trial <= 3'd0;
              state <= S_EYE_BOOST;
            end else begin
              state <= S_DELAY_START;
            end
          end

          // Find both delay edges at the chosen boost and VT
          S_DELAY_START: begin
            eye_running <= 1'b0;
            bst_good <= best_boost;
            vt_good <= 6'(({1'b0, best_low} + {1'b0, best_high}) >> 1);
            loop_next = LOOP_DELAY;
            time_next = '0;
            knob <= KNOB_DELAY;
            window_count <= COUNT_ALL;
            window_start <= 8'sd8;
            window_coarse <= 2'd1;
            window_max <= 8'sd15;
            window_limit <= 3'd4;
            window_return <= S_DELAY;
            state <= S_WIN_START;
          end

          S_DELAY: begin
            if (window_found) begin
              delay_low <= window_low[3:0];
              delay_high <= window_high[3:0];
              delay_good <= 4'((window_low + window_high) >>> 1);
            end
            wait_count <= FIFO_DELAY + 8'd4;
            state <= S_FIFO_RESET;
          end

          // Restart the FIFO once the delay has walked to its last code
          S_FIFO_RESET:
            if (wait_count != 8'd0) begin
              wait_count <= wait_count - 8'd1;
              fifo_reset <= wait_count <= 8'd4;
            end else begin
              fifo_reset <= 1'b0;
              state <= S_VT_AGAIN;
            end

          S_VT_AGAIN: begin
            loop_next = LOOP_VT;
            time_next = '0;
            knob <= KNOB_VT;
            window_count <= COUNT_OUTER;
            window_start <= 8'(vt_good);
            window_max <= 8'sd63;
            window_limit <= 3'd6;
            window_coarse <= 2'd3;
            window_return <= S_VT_SET;
            wait_count <= FIFO_WAIT;
            state <= S_WIN_START;
          end

          S_VT_SET: begin
            if (window_found) begin
              vt_good <= 6'((window_low + window_high) >>> 1);
              best_low <= window_low[5:0];
              best_high <= window_high[5:0];
            end
            loop_next = LOOP_ALIGN;
            time_next = '0;
            state <= S_ALIGN;
          end

          // Find the alignment word's rotation, shift it out, and confirm
          S_ALIGN: begin
            resume <= S_ALIGN_CHECK;
            wait_count <= CODE_WAIT;
            state <= S_MEASURE;
          end

          S_ALIGN_CHECK:
            if (aligned && rotation == 4'd0) begin
              state <= S_TRAINED;
            end else begin
              if (aligned) shift <= shift + rotation;
              state <= S_ALIGN;
            end

          S_TRAINED: begin
            loop_next = LOOP_NONE;
            trained <= 1'b1;
            done <= 1'b1;
          end

          // Keep the loop that stopped the lane for the status register
          S_STOPPED: ;

          // Measure one point: let the codes settle, then ask the meter and wait for its answer
          S_MEASURE:
            if (wait_count != 8'd0) begin
              wait_count <= wait_count - 8'd1;
            end else begin
              request <= ~request;
              state <= S_MEASURE_WAIT;
            end

          S_MEASURE_WAIT:
            if (done_seen != done_previous) begin
              // Judge the point as it is taken: clean by the count that the search reads, and the stream valid
              // when both zero slicers' quarter streams are free of errors and of zero runs
              clean <= (window_count == COUNT_OUTER) ? meter_errors_a0 == 10'd0 && meter_errors_b0 == 10'd0
                                                     : meter_errors == 12'd0;
              stream_valid <= meter_errors_a1 == 10'd0 && meter_errors_b1 == 10'd0;
              ones[0] <= meter_ones_a1;
              ones[1] <= meter_ones_a0;
              ones[2] <= meter_ones_b1;
              ones[3] <= meter_ones_b0;
              aligned <= meter_aligned;
              rotation <= meter_rotation;
              state <= resume;
            end

          // Window search: test the start, or scan the knob coarsely from its lowest step, then bisect each edge
          S_WIN_START: begin
            probing <= 1'b1;
            probe <= window_start;
            window_found <= 1'b0;
            resume <= S_WIN_TEST;
            if (wait_count < CODE_WAIT) wait_count <= CODE_WAIT;
            state <= S_MEASURE;
          end

          S_WIN_TEST:
            if (clean) begin
              window_centre <= probe;
              window_good <= probe;
              window_bad <= -8'sd1;
              window_steps <= '0;
              low_done <= close(probe, -8'sd1) || window_limit == 3'd0;
              state <= S_WIN_LOW;
            end else begin
              coarse_index <= '0;
              run_length <= '0;
              best_length <= '0;
              probe <= 8'sd1 <<< window_coarse;
              resume <= S_WIN_COARSE;
              wait_count <= CODE_WAIT;
              state <= S_MEASURE;
            end

          S_WIN_COARSE: begin
            if (clean) begin
              run_length <= run_length + 3'd1;
              if (run_length == 3'd0) run_start <= coarse_index;
              if (run_length + 3'd1 > best_length) begin
                best_length <= run_length + 3'd1;
                best_start <= (run_length == 3'd0) ? coarse_index : run_start;
              end
            end else begin
              run_length <= '0;
            end
            if (coarse_index != 3'd6) begin
              coarse_index <= coarse_index + 3'd1;
              probe <= probe + (8'sd1 <<< window_coarse);
              resume <= S_WIN_COARSE;
              wait_count <= CODE_WAIT;
              state <= S_MEASURE;
            end else begin
              state <= S_WIN_PICK;
            end
          end

          // Start from the middle clean point of the longest clean run
          S_WIN_PICK:
            if (best_length == 3'd0) begin
              probing <= 1'b0;
              window_wider <= 1'b0;
              window_some <= 1'b0;
              state <= window_return;
            end else begin
              window_centre <= pick_centre;
              window_good <= pick_centre;
              window_bad <= -8'sd1;
              window_steps <= '0;
              low_done <= close(pick_centre, -8'sd1) || window_limit == 3'd0;
              state <= S_WIN_LOW;
            end

          S_WIN_LOW:
            if (low_done) begin
              window_low <= window_good;
              window_steps <= '0;
              window_bad <= window_max + 8'sd1;
              window_high <= window_centre;
              high_done <= close(window_max + 8'sd1, window_centre) || window_limit == 3'd0;
              state <= S_WIN_HIGH;
            end else begin
              probe <= window_mid_low;
              window_steps <= window_steps + 3'd1;
              resume <= S_WIN_LOW_STEP;
              wait_count <= CODE_WAIT;
              state <= S_MEASURE;
            end

          S_WIN_LOW_STEP: begin
            if (clean) window_good <= probe;
            else       window_bad <= probe;
            low_done <= (clean ? close(probe, window_bad) : close(window_good, probe)) || window_steps == window_limit;
            state <= S_WIN_LOW;
          end

          S_WIN_HIGH:
            if (high_done) begin
              window_found <= 1'b1;
              window_wider <= window_width > best_width;
              window_some <= window_width != 7'd0;
              probing <= 1'b0;
              state <= window_return;
            end else begin
              probe <= (window_high + window_bad) >>> 1;
              window_steps <= window_steps + 3'd1;
              resume <= S_WIN_HIGH_STEP;
              wait_count <= CODE_WAIT;
              state <= S_MEASURE;
            end

          S_WIN_HIGH_STEP: begin
            if (clean) window_high <= probe;
            else       window_bad <= probe;
            high_done <= (clean ? close(window_bad, probe) : close(probe, window_high)) || window_steps == window_limit;
            state <= S_WIN_HIGH;
          end

          default: state <= S_IDLE;
        endcase
      end

      // Take the time-out compare a cycle ahead, so that it reaches the state's priority chain from a flip-flop
      loop <= loop_next;
      loop_time <= time_next;
      stream_wait <= wait_next;
      expired <= loop_next != LOOP_NONE && time_next >= loop_limit(loop_next, wait_next);
    end

  // Drive the codes from flip-flops
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      bst <= 3'd0;
      vt <= 6'd24;
      delay <= 4'd8;
      trim <= {6{5'd16}};
      cal <= 1'b0;
      sel <= 1'b0;
    end else begin
      bst <= eye_running ? boost_trial : bst_good;
      vt <= calibrating ? 6'd0 : (probing && knob == KNOB_VT) ? probe[5:0] : vt_good;
      delay <= (probing && knob == KNOB_DELAY) ? probe[3:0] : delay_good;
      for (int i = 0; i < 6; i++) trim[5*i +: 5] <= calibrating ? cal_code[i] : trim_good[i];
      cal <= calibrating || cal_manual;
      sel <= (calibrating && !cal_zero) || sel_manual;
    end

  // Register views
  assign codes_word  = {shift, 2'd0, sel_manual, cal_manual, 4'd0, delay_good, 2'd0, vt_good, 5'd0, bst_good};
  assign trims_word  = {2'd0, trim_good[5], trim_good[4], trim_good[3], trim_good[2], trim_good[1], trim_good[0]};
  assign status_word = {8'd0, 2'd0, range_flags, 1'b0, reason, 1'b0, loop, done, flagged, trained, state};
  assign window_word = {5'd0, best_boost, delay_high, delay_low, 2'd0, best_high, 2'd0, best_low};
endmodule
