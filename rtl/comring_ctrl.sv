module comring_ctrl (
  input  logic        refclk,
  input  logic        rst_n,
  input  logic        div,
  input  logic [8:0]  count,
  input  logic        refleads,
  input  logic        divleads,
  output logic        en,
  output logic        preset,
  output logic        presethi,
  output logic        sync,
  output logic        gate,
  output logic [3:0]  band,
  output logic [4:0]  trim,
  output logic [1:0]  nsel,
  output logic [6:0]  offset,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [2:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr
);

  // sequence timing in reference cycles, a band count takes 20
  localparam logic [5:0] StartCycles        = 6'd20;
  localparam logic [5:0] BandGateCycles     = 6'd8;
  localparam logic [5:0] TrimGateCycles     = 6'd32;
  localparam logic [5:0] BandSettleCycles   = 6'd9;
  localparam logic [5:0] PresetSettleCycles = 6'd16;
  localparam logic [5:0] CloseCycles        = 6'd20;
  localparam logic [5:0] CloseHeldCycles    = 6'd8;

  // lock detector
  // Ten good windows are needed for LOCKED, so a steady frequency error above
  // 1.25% always slips twice first and LOCKED never asserts on it.
  localparam logic [4:0] LockWindowCycles  = 5'd16;
  localparam logic [4:0] SyncLatencyCycles = 5'd2;
  localparam logic [3:0] LockGoodWindows   = 4'd10;

  // offset servo, lengths in reference cycles
  localparam logic [10:0]        SeekWindowCycles     = 11'd256;
  localparam logic [10:0]        HoldWindowCycles     = 11'd1024;
  localparam logic [10:0]        BlankingCycles       = 11'd128;
  localparam logic signed [11:0] SeekThreshold        = 12'sd128;
  localparam logic signed [11:0] HoldThreshold        = 12'sd512;
  localparam logic [9:0]         ProbeIntervalWindows = 10'd512;
  localparam logic signed [7:0]  ServoLimit           = 8'sd63;

  // offset acquisition from release, sign-sign with a step halved on every reversal
  // The blanking covers the sampler's two synchroniser flops, so every window
  // sees the loop at least four cycles after the code changed.
  localparam logic [3:0] AcquireBlankCycles  = 4'd6;
  localparam logic [3:0] AcquireWindowCycles = 4'd4;
  localparam logic [5:0] AcquireFirstStep    = 6'd24;
  localparam logic [3:0] AcquirePinnedLast   = 4'd15;

  // trim = clamp(round(TrimGain * tap count / count rise) - TrimBase, 0, 31)
  // TrimGain is 3.75 with eight fractional bits. The pump's charge gain runs
  // 4% above its DC current at tt, 16% above at ss and 6% below at ff, which
  // the counts cannot see, and 3.75 centres the crossover over the corners.
  localparam logic [10:0] TrimGain     = 11'd960;
  localparam int unsigned TrimGainBits = 8;
  localparam logic [5:0]  TrimBase     = 6'd8;
  localparam logic [5:0]  TrimLimit    = 6'd31;
  localparam logic [5:0]  QuotientBits = 6'd6;

  // Half the widest band step at vmid (19.5%) plus one count of the 8-cycle
  // search at N = 5 and one of the 32-cycle count, rounded up.
  localparam logic [15:0] MissPercent = 16'd13;

  typedef enum logic [3:0] {
    StateOff      = 4'd0,
    StateStart    = 4'd1,
    StateBand     = 4'd2,
    StateTrim     = 4'd3,
    StateClose    = 4'd4,
    StateLockWait = 4'd5,
    StateLocked   = 4'd6,
    StateLost     = 4'd7,
    StateCalFail  = 4'd8
  } state_e;

  typedef enum logic [2:0] {
    StepFastest     = 3'd0,
    StepFastestHigh = 3'd1,
    StepSearch      = 3'd2,
    StepNeighbour   = 3'd3,
    StepTrimMiddle  = 3'd4,
    StepTrimHigh    = 3'd5
  } step_e;

  typedef enum logic [1:0] {
    ServoSeek  = 2'd0,
    ServoHold  = 2'd1,
    ServoProbe = 2'd2
  } servo_state_e;

  logic reset_n;

  logic       en_q, auto_q, servo_enable_q;
  logic [1:0] nsel_q;
  logic [3:0] band_override_q;
  logic [4:0] trim_override_q;
  logic [6:0] offset_written_q;

  state_e     state_q, state_d;
  step_e      step_q, step_d;
  logic [5:0] timer_q, timer_d;
  logic       tap_q, tap_d;
  logic [3:0] band_q, band_d;
  logic [3:0] search_q, search_d;
  logic [3:0] search_bit_q, search_bit_d;
  logic [8:0] best_count_q, best_count_d;

  logic en_d, preset_d, presethi_d, sync_d, gate_d;

  logic [8:0] count_q, count_middle_q, count_high_q;
  logic [4:0] trim_q;
  logic       lost_q, caldone_q, calfail_q;

  logic signed [6:0] servo_code_q;
  logic              servo_enable_d;
  logic              acquire_q, acquire_d, acquired_q, acquired_d;

  // reset synchroniser
  logic [1:0] reset_sync_q;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      reset_sync_q <= 2'b00;
    end else begin
      reset_sync_q <= {reset_sync_q[0], 1'b1};
    end
  end

  assign reset_n = reset_sync_q[1];

  // register port
  logic write_enable, control_write, offset_write, calibrate;
  logic [15:0] read_data;

  assign write_enable  = psel && penable && pwrite;
  assign control_write = write_enable && (paddr == 3'd0);
  assign offset_write  = write_enable && (paddr == 3'd3);

  assign en_d           = control_write ? pwdata[0] : en_q;
  assign servo_enable_d = control_write ? pwdata[5] : servo_enable_q;
  assign calibrate      = control_write && pwdata[0]
                          && (pwdata[1] || !en_q || (pwdata[3:2] != nsel_q));

  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      en_q              <= 1'b0;
      nsel_q            <= 2'd3;
      auto_q            <= 1'b1;
      servo_enable_q    <= 1'b1;
      band_override_q   <= '0;
      trim_override_q   <= '0;
      offset_written_q  <= '0;
    end else if (write_enable) begin
      unique case (paddr)
        3'd0: begin
          en_q           <= pwdata[0];
          nsel_q         <= pwdata[3:2];
          auto_q         <= pwdata[4];
          servo_enable_q <= pwdata[5];
        end
        3'd1:    band_override_q   <= pwdata[3:0];
        3'd2:    trim_override_q   <= pwdata[4:0];
        3'd3:    offset_written_q  <= pwdata[6:0];
        default: ;
      endcase
    end
  end

  logic unused_write_data;
  assign unused_write_data = ^pwdata[15:7];

  always_comb begin
    unique case (paddr)
      3'd0:    read_data = {10'd0, servo_enable_q, auto_q, nsel_q, 1'b0, en_q};
      3'd1:    read_data = {4'd0, band, 4'd0, band_override_q};
      3'd2:    read_data = {3'd0, trim, 3'd0, trim_override_q};
      3'd3:    read_data = {1'b0, offset, 1'b0, offset_written_q};
      3'd4:    read_data = {4'd0, state_q, 2'd0, acquire_q, tap_q, calfail_q, caldone_q, lost_q,
                            state_q == StateLocked};
      3'd5:    read_data = {7'd0, count_middle_q};
      3'd6:    read_data = {7'd0, count_high_q};
      default: read_data = '0;
    endcase
  end

  assign prdata  = (psel && !pwrite) ? read_data : '0;
  assign pready  = 1'b1;
  assign pslverr = write_enable && paddr[2];

  // div edge counter in the div domain
  logic [7:0] div_count_q, div_count_next, div_gray_q;

  assign div_count_next = div_count_q + 8'd1;

  // The divider is held whenever reset_n is released, so this domain
  // takes the reference-domain reset without a synchroniser of its own.
  always_ff @(posedge div or negedge reset_n) begin
    if (!reset_n) begin
      div_count_q <= '0;
      div_gray_q  <= '0;
    end else begin
      div_count_q <= div_count_next;
      div_gray_q  <= div_count_next ^ (div_count_next >> 1);
    end
  end

  // input synchronisers
  logic [7:0] div_gray_meta_q, div_gray_sync_q;
  logic [1:0] refleads_sync_q, divleads_sync_q;

  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      div_gray_meta_q <= '0;
      div_gray_sync_q <= '0;
      refleads_sync_q <= '0;
      divleads_sync_q <= '0;
    end else begin
      div_gray_meta_q <= div_gray_q;
      div_gray_sync_q <= div_gray_meta_q;
      refleads_sync_q <= {refleads_sync_q[0], refleads};
      divleads_sync_q <= {divleads_sync_q[0], divleads};
    end
  end

  function automatic logic [7:0] gray_to_binary(logic [7:0] gray);
    logic [7:0] binary;
    binary[7] = gray[7];
    for (int i = 6; i >= 0; i--) begin
      binary[i] = binary[i + 1] ^ gray[i];
    end
    return binary;
  endfunction

  // count slots
  logic [3:0] divide_ratio;
  logic [8:0] band_target, trim_target, count_miss, tap_count;
  logic [5:0] settle_cycles, gate_cycles, gate_stop;
  logic       in_slot, slot_sample, slot_end, gate_next;
  logic       count_zero, count_fast, trim_missed;
  logic [3:0] search_trial, search_result;
  logic       neighbour_nearer;
  logic [8:0] best_error, neighbour_error;

  assign divide_ratio = {2'b00, nsel_q} + 4'd5;
  assign band_target  = {2'b00, divide_ratio, 3'b000};
  assign trim_target  = {divide_ratio, 5'b00000};

  always_comb begin
    unique case (step_q)
      StepFastestHigh: settle_cycles = BandSettleCycles + PresetSettleCycles;
      StepTrimMiddle:  settle_cycles = tap_q ? PresetSettleCycles : BandSettleCycles;
      StepTrimHigh:    settle_cycles = PresetSettleCycles;
      default:         settle_cycles = BandSettleCycles;
    endcase
  end

  assign gate_cycles = (state_q == StateTrim) ? TrimGateCycles : BandGateCycles;
  assign gate_stop   = settle_cycles + gate_cycles;
  assign in_slot     = (state_q == StateBand) || (state_q == StateTrim);
  assign gate_next   = in_slot && (timer_q >= settle_cycles - 6'd1)
                       && (timer_q < gate_stop - 6'd1);

  // Sample the count two cycles after gate falls and decide one cycle later,
  // so the ripple counter has settled and count_q is registered.
  assign slot_sample = in_slot && (timer_q == gate_stop + 6'd1);
  assign slot_end    = in_slot && (timer_q == gate_stop + 6'd2);

  assign count_zero   = (count_q == '0);
  assign count_fast   = (count_q >= band_target);
  assign search_trial = search_q | search_bit_q;
  assign search_result = count_fast ? search_trial : search_q;

  assign best_error      = (best_count_q >= band_target) ? best_count_q - band_target
                                                         : band_target - best_count_q;
  assign neighbour_error = count_fast ? count_q - band_target : band_target - count_q;
  assign neighbour_nearer = neighbour_error < best_error;

  assign tap_count   = tap_q ? count_q : count_middle_q;
  assign count_miss  = (tap_count >= trim_target) ? tap_count - trim_target
                                                  : trim_target - tap_count;
  assign trim_missed = ({7'd0, count_miss} * 16'd100) > ({7'd0, trim_target} * MissPercent);

  // lock detector
  logic [7:0] div_position, div_previous_q, div_edges;
  logic [4:0] window_timer_q;
  logic signed [1:0] lock_sum_q;
  logic signed [9:0] lock_sum_next;
  logic [3:0] good_windows_q;
  logic       lock_running, window_end, window_bad, release_loop;

  assign div_position  = gray_to_binary(div_gray_sync_q);
  assign div_edges     = div_position - div_previous_q;
  assign lock_running  = (state_q == StateLockWait) || (state_q == StateLocked)
                         || (state_q == StateLost);
  assign window_end    = lock_running && (window_timer_q == '0);
  assign lock_sum_next = 10'(lock_sum_q) + $signed({2'b00, div_edges})
                         - $signed({5'd0, LockWindowCycles});
  assign window_bad    = (lock_sum_next > 10'sd1) || (lock_sum_next < -10'sd1);
  assign release_loop  = (state_q == StateClose) && (state_d == StateLockWait);

  // sequencer
  always_comb begin
    state_d      = state_q;
    step_d       = step_q;
    timer_d      = timer_q + 6'd1;
    tap_d        = tap_q;
    band_d       = band_q;
    search_d     = search_q;
    search_bit_d = search_bit_q;
    best_count_d = best_count_q;

    unique case (state_q)
      StateOff: begin
        timer_d = '0;
      end

      StateStart: begin
        if (timer_q == StartCycles - 6'd1) begin
          timer_d = '0;
          if (auto_q) begin
            state_d = StateBand;
            step_d  = StepFastest;
          end else begin
            state_d = StateClose;
          end
        end
      end

      StateBand: begin
        if (slot_end) begin
          timer_d = '0;
          if (count_zero) begin
            state_d = StateCalFail;
          end else begin
            unique case (step_q)
              StepFastest, StepFastestHigh: begin
                if (count_fast) begin
                  step_d       = StepSearch;
                  best_count_d = count_q;
                  search_bit_d = 4'b1000;
                  band_d       = 4'b1000;
                end else if (step_q == StepFastest) begin
                  step_d = StepFastestHigh;
                  tap_d  = 1'b1;
                end else begin
                  state_d = StateCalFail;
                end
              end

              StepSearch: begin
                search_d = search_result;
                if (count_fast) begin
                  best_count_d = count_q;
                end
                if (search_bit_q != 4'b0001) begin
                  search_bit_d = search_bit_q >> 1;
                  band_d       = search_result | (search_bit_q >> 1);
                end else if (search_result != 4'hf) begin
                  step_d = StepNeighbour;
                  band_d = search_result + 4'd1;
                end else begin
                  state_d = StateTrim;
                  step_d  = StepTrimMiddle;
                  band_d  = search_result;
                end
              end

              default: begin
                state_d = StateTrim;
                step_d  = StepTrimMiddle;
                band_d  = neighbour_nearer ? band_q : search_q;
              end
            endcase
          end
        end
      end

      StateTrim: begin
        if (slot_end) begin
          timer_d = '0;
          if (count_zero) begin
            state_d = StateCalFail;
          end else if (step_q == StepTrimMiddle) begin
            step_d = StepTrimHigh;
          end else if (trim_missed) begin
            state_d = StateCalFail;
          end else begin
            state_d = StateClose;
          end
        end
      end

      StateClose: begin
        if (timer_q == (tap_q ? CloseHeldCycles : CloseCycles) - 6'd1) begin
          timer_d = '0;
          state_d = StateLockWait;
        end
      end

      StateLockWait, StateLost: begin
        timer_d = '0;
        if (window_end) begin
          if (window_bad) begin
            state_d = StateLost;
          end else if (good_windows_q == LockGoodWindows - 4'd1) begin
            state_d = StateLocked;
          end
        end
      end

      StateLocked: begin
        timer_d = '0;
        if (window_end && window_bad) begin
          state_d = StateLost;
        end
      end

      StateCalFail: begin
        timer_d = '0;
      end

      default: begin
        state_d = StateOff;
        timer_d = '0;
      end
    endcase

    if (!en_d) begin
      state_d = StateOff;
      timer_d = '0;
    end else if (calibrate) begin
      state_d      = StateStart;
      step_d       = StepFastest;
      timer_d      = '0;
      tap_d        = 1'b0;
      band_d       = '0;
      search_d     = '0;
      search_bit_d = '0;
    end
  end

  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      state_q <= StateOff;
      step_q  <= StepFastest;
      timer_q <= '0;
    end else begin
      state_q <= state_d;
      step_q  <= step_d;
      timer_q <= timer_d;
    end
  end

  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      tap_q        <= 1'b0;
      band_q       <= '0;
      search_q     <= '0;
      search_bit_q <= '0;
      best_count_q <= '0;
    end else begin
      tap_q        <= tap_d;
      band_q       <= band_d;
      search_q     <= search_d;
      search_bit_q <= search_bit_d;
      best_count_q <= best_count_d;
    end
  end

  // analog controls, straight from flops
  always_comb begin
    preset_d   = 1'b0;
    presethi_d = 1'b0;
    sync_d     = 1'b1;
    gate_d     = 1'b0;

    unique case (state_d)
      StateStart, StateCalFail: begin
        preset_d = 1'b1;
      end

      StateBand, StateClose: begin
        preset_d   = 1'b1;
        presethi_d = tap_d;
      end

      StateTrim: begin
        preset_d   = 1'b1;
        presethi_d = (step_d == StepTrimHigh);
      end

      StateLockWait, StateLocked, StateLost: begin
        presethi_d = tap_d;
        sync_d     = 1'b0;
      end

      default: ;
    endcase

    gate_d = gate_next && (state_q == state_d);
  end

  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      en       <= 1'b0;
      preset   <= 1'b0;
      presethi <= 1'b0;
      sync     <= 1'b1;
      gate     <= 1'b0;
    end else begin
      en       <= (state_d != StateOff);
      preset   <= preset_d;
      presethi <= presethi_d;
      sync     <= sync_d;
      gate     <= gate_d;
    end
  end

  // ring counts
  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      count_q        <= '0;
      count_middle_q <= '0;
      count_high_q   <= '0;
    end else begin
      if (slot_sample) begin
        count_q <= count;
      end
      if (slot_end && (step_q == StepTrimMiddle)) begin
        count_middle_q <= count_q;
      end
      if (slot_end && (step_q == StepTrimHigh)) begin
        count_high_q <= count_q;
      end
    end
  end

  // trim division
  // Restoring division over six quotient bits during CLOSE. The dividend
  // carries half the divisor so the quotient rounds, and a quotient of 64 or
  // more leaves every bit set, which is the saturation the clamp needs.
  logic signed [9:0] count_rise;
  logic [8:0]  count_tap_stored;
  logic [20:0] trim_product;
  logic [11:0] remainder_q;
  logic [13:0] divisor_q;
  logic [5:0]  quotient_q;
  logic        division_step, division_done;
  logic [4:0]  trim_result;

  assign count_rise       = $signed({1'b0, count_high_q}) - $signed({1'b0, count_middle_q});
  assign count_tap_stored = tap_q ? count_high_q : count_middle_q;
  assign trim_product     = TrimGain * count_tap_stored
                            + {5'd0, count_rise[8:0], 7'd0};
  assign division_step    = (state_q == StateClose) && (timer_q >= 6'd1)
                            && (timer_q <= QuotientBits);
  assign division_done    = (state_q == StateClose) && (timer_q == QuotientBits + 6'd1)
                            && auto_q;

  always_comb begin
    if (count_rise <= 10'sd0 || quotient_q >= TrimBase + TrimLimit) begin
      trim_result = TrimLimit[4:0];
    end else if (quotient_q <= TrimBase) begin
      trim_result = '0;
    end else begin
      trim_result = 5'(quotient_q - TrimBase);
    end
  end

  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      remainder_q <= '0;
      divisor_q   <= '0;
      quotient_q  <= '0;
      trim_q      <= '0;
    end else begin
      if ((state_q == StateClose) && (timer_q == '0)) begin
        remainder_q <= trim_product[TrimGainBits +: 12];
        divisor_q   <= {count_rise[8:0], 5'd0};
        quotient_q  <= '0;
      end else if (division_step) begin
        if ({2'b00, remainder_q} >= divisor_q) begin
          remainder_q <= 12'({2'b00, remainder_q} - divisor_q);
          quotient_q  <= {quotient_q[4:0], 1'b1};
        end else begin
          quotient_q  <= {quotient_q[4:0], 1'b0};
        end
        divisor_q <= divisor_q >> 1;
      end
      if (division_done) begin
        trim_q <= trim_result;
      end
    end
  end

  logic unused_trim_bits;
  assign unused_trim_bits = ^{trim_product[20], trim_product[TrimGainBits-1:0], count_rise[9]};

  // lock detector registers
  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      div_previous_q <= '0;
      window_timer_q <= '0;
      lock_sum_q     <= '0;
      good_windows_q <= '0;
    end else if (release_loop) begin
      // first window is stretched by the synchroniser latency
      div_previous_q <= div_position;
      window_timer_q <= LockWindowCycles + SyncLatencyCycles - 5'd1;
      lock_sum_q     <= '0;
      good_windows_q <= '0;
    end else if (window_end) begin
      div_previous_q <= div_position;
      window_timer_q <= LockWindowCycles - 5'd1;
      if (window_bad) begin
        lock_sum_q     <= '0;
        good_windows_q <= '0;
      end else begin
        lock_sum_q <= lock_sum_next[1:0];
        if (good_windows_q != LockGoodWindows) begin
          good_windows_q <= good_windows_q + 4'd1;
        end
      end
    end else if (lock_running) begin
      window_timer_q <= window_timer_q - 5'd1;
    end
  end

  // status flags
  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      lost_q    <= 1'b0;
      caldone_q <= 1'b0;
      calfail_q <= 1'b0;
    end else if (state_d == StateStart) begin
      lost_q    <= 1'b0;
      caldone_q <= 1'b0;
      calfail_q <= 1'b0;
    end else begin
      if (state_d == StateLost) begin
        lost_q <= 1'b1;
      end
      if (release_loop) begin
        caldone_q <= 1'b1;
      end
      if (state_d == StateCalFail) begin
        calfail_q <= 1'b1;
      end
    end
  end

  // offset acquisition
  logic              acquire_reversed_q, acquire_reversed_d;
  logic [3:0]        acquire_pinned_q, acquire_pinned_d;
  logic              acquire_outward, acquire_begin;
  logic [5:0]        acquire_step_q, acquire_step_d;
  logic signed [1:0] acquire_last_q, acquire_last_d, acquire_verdict;
  logic [3:0]        acquire_timer_q, acquire_timer_d;
  logic signed [3:0] acquire_sum_q, acquire_sum_d, acquire_sum_next;
  logic signed [7:0] acquire_target;
  logic              acquiring, acquire_decide, acquire_reversal, acquire_move;
  logic signed [6:0] acquire_code;

  assign acquiring        = acquire_q && lock_running && servo_enable_q;
  assign acquire_decide   = acquiring && (acquire_timer_q == '0);
  assign acquire_sum_next = acquire_sum_q + 4'($signed({1'b0, refleads_sync_q[1]}))
                            - 4'($signed({1'b0, divleads_sync_q[1]}));

  // a release, or the servo bit set while the loop runs, with no code known
  assign acquire_begin = servo_enable_d && !acquired_q
                         && (release_loop || (lock_running && !servo_enable_q));

  assign acquire_outward = (servo_code_q == 7'(ServoLimit) && acquire_verdict > 2'sd0)
                           || (servo_code_q == 7'(-ServoLimit) && acquire_verdict < 2'sd0);

  always_comb begin
    if (acquire_sum_next > 4'sd0) begin
      acquire_verdict = 2'sd1;
    end else if (acquire_sum_next < 4'sd0) begin
      acquire_verdict = -2'sd1;
    end else begin
      acquire_verdict = 2'sd0;
    end
  end

  // A zero sum or a change of side is a reversal. The second reversal at a
  // step of one ends the acquisition without a move, so the code has been
  // judged twice at the finest step. A die beyond the DAC's range ends it
  // after sixteen outward decisions in a row at the limit, which outlasts the
  // release transient that can hold the code there for a microsecond.
  always_comb begin
    acquire_d          = acquire_q;
    acquired_d         = acquired_q;
    acquire_reversed_d = acquire_reversed_q;
    acquire_pinned_d   = acquire_pinned_q;
    acquire_step_d     = acquire_step_q;
    acquire_last_d     = acquire_last_q;
    acquire_timer_d    = acquire_timer_q;
    acquire_sum_d      = acquire_sum_q;
    acquire_reversal   = (acquire_verdict == 2'sd0)
                         || ((acquire_last_q != 2'sd0) && (acquire_verdict != acquire_last_q));
    acquire_move       = 1'b0;

    if (acquiring) begin
      if (!acquire_decide) begin
        acquire_timer_d = acquire_timer_q - 4'd1;
        if (acquire_timer_q < AcquireWindowCycles) begin
          acquire_sum_d = acquire_sum_next;
        end
      end else if ((acquire_reversal && acquire_step_q == 6'd1 && acquire_reversed_q)
                   || (acquire_outward && acquire_pinned_q == AcquirePinnedLast)) begin
        acquire_d  = 1'b0;
        acquired_d = 1'b1;
      end else begin
        acquire_pinned_d = acquire_outward ? acquire_pinned_q + 4'd1 : '0;
        if (acquire_reversal) begin
          acquire_step_d = (acquire_step_q > 6'd1) ? acquire_step_q >> 1 : 6'd1;
          if (acquire_step_q == 6'd1) begin
            acquire_reversed_d = 1'b1;
          end
        end
        acquire_move    = (acquire_verdict != 2'sd0);
        acquire_last_d  = acquire_verdict;
        acquire_timer_d = AcquireBlankCycles + AcquireWindowCycles - 4'd1;
        acquire_sum_d   = '0;
      end
    end else begin
      acquire_d = 1'b0;
    end

    // A known code is kept through a release, because a search from it would
    // follow the release transient away and back; seek and hold refine it.
    if (acquire_begin) begin
      acquire_d          = 1'b1;
      acquire_reversed_d = 1'b0;
      acquire_pinned_d   = '0;
      acquire_step_d     = AcquireFirstStep;
      acquire_last_d     = 2'sd0;
      acquire_timer_d    = AcquireBlankCycles + AcquireWindowCycles - 4'd1;
      acquire_sum_d      = '0;
    end

    if (offset_write) begin
      acquire_d  = 1'b0;
      acquired_d = 1'b1;
    end
  end

  assign acquire_target = 8'(servo_code_q)
                          + ((acquire_verdict > 2'sd0) ? 8'(acquire_step_d) : -8'(acquire_step_d));
  assign acquire_code   = (acquire_target > ServoLimit)  ? 7'(ServoLimit)
                        : (acquire_target < -ServoLimit) ? 7'(-ServoLimit)
                                                         : 7'(acquire_target);

  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      acquire_q          <= 1'b0;
      acquired_q         <= 1'b0;
      acquire_reversed_q <= 1'b0;
      acquire_pinned_q   <= '0;
      acquire_step_q     <= '0;
      acquire_last_q     <= 2'sd0;
      acquire_timer_q    <= '0;
      acquire_sum_q      <= '0;
    end else begin
      acquire_q          <= acquire_d;
      acquired_q         <= acquired_d;
      acquire_reversed_q <= acquire_reversed_d;
      acquire_pinned_q   <= acquire_pinned_d;
      acquire_step_q     <= acquire_step_d;
      acquire_last_q     <= acquire_last_d;
      acquire_timer_q    <= acquire_timer_d;
      acquire_sum_q      <= acquire_sum_d;
    end
  end

  // offset servo
  servo_state_e       servo_state_q, servo_state_d;
  logic signed [6:0]  servo_code_d, servo_written_code, code_in_use;
  logic signed [1:0]  servo_last_q, servo_last_d;
  logic signed [1:0]  servo_side_q, servo_side_d;
  logic signed [1:0]  servo_verdict;
  logic [8:0]         servo_windows_q, servo_windows_d;
  logic [9:0]         servo_timer_q;
  logic               servo_blanking_q;
  logic signed [11:0] servo_sum_q, servo_sum_next, servo_threshold;
  logic               servo_running, servo_run_d, servo_window_end, servo_changed;

  function automatic logic servo_fits(logic signed [6:0] code, logic signed [1:0] direction);
    logic signed [7:0] target;
    target = 8'(code) + 8'(direction);
    return (target <= ServoLimit) && (target >= -ServoLimit);
  endfunction

  function automatic logic [9:0] window_last(servo_state_e state);
    return (state == ServoSeek) ? 10'(SeekWindowCycles - 11'd1) : 10'(HoldWindowCycles - 11'd1);
  endfunction

  assign servo_running    = (state_q == StateLocked) && servo_enable_q && !acquire_q;
  assign servo_run_d      = (state_d == StateLocked) && servo_enable_d && !acquire_d;
  assign servo_window_end = servo_running && !servo_blanking_q && (servo_timer_q == '0);
  assign servo_sum_next   = servo_sum_q + 12'($signed({1'b0, refleads_sync_q[1]}))
                            - 12'($signed({1'b0, divleads_sync_q[1]}));
  assign servo_threshold  = (servo_state_q == ServoSeek) ? SeekThreshold : HoldThreshold;

  assign servo_written_code = pwdata[6] ? $signed({1'b0, pwdata[5:0]})
                                        : -$signed({1'b0, pwdata[5:0]});

  always_comb begin
    if (servo_sum_next > servo_threshold) begin
      servo_verdict = 2'sd1;
    end else if (servo_sum_next < -servo_threshold) begin
      servo_verdict = -2'sd1;
    end else begin
      servo_verdict = 2'sd0;
    end
  end

  // seek, hold and probe
  // The zero lies between the held code and its neighbour on servo_side,
  // which is 0 while that side is unknown.
  always_comb begin
    servo_state_d   = servo_state_q;
    servo_code_d    = servo_code_q;
    servo_last_d    = servo_last_q;
    servo_side_d    = servo_side_q;
    servo_windows_d = servo_windows_q;
    servo_changed   = 1'b0;

    if (servo_window_end) begin
      unique case (servo_state_q)
        ServoSeek: begin
          if (servo_verdict == 2'sd0) begin
            servo_state_d   = ServoHold;
            servo_side_d    = 2'sd0;
            servo_windows_d = '0;
          end else if (servo_verdict == -servo_last_q) begin
            servo_code_d    = servo_code_q + 7'(servo_verdict);
            servo_state_d   = ServoHold;
            servo_side_d    = servo_last_q;
            servo_windows_d = '0;
            servo_changed   = 1'b1;
          end else if (servo_fits(servo_code_q, servo_verdict)) begin
            servo_code_d  = servo_code_q + 7'(servo_verdict);
            servo_last_d  = servo_verdict;
            servo_changed = 1'b1;
          end
        end

        // Hold windows are counted from 0, so the probe takes the place of window 512.
        ServoHold: begin
          if (servo_verdict != 2'sd0 && servo_verdict != servo_side_q) begin
            servo_state_d = ServoSeek;
            servo_last_d  = 2'sd0;
            if (servo_fits(servo_code_q, servo_verdict)) begin
              servo_code_d  = servo_code_q + 7'(servo_verdict);
              servo_last_d  = servo_verdict;
              servo_changed = 1'b1;
            end
          end else if (servo_side_q != 2'sd0 && servo_windows_q == 9'(ProbeIntervalWindows - 10'd2)
                       && servo_fits(servo_code_q, servo_side_q)) begin
            servo_state_d = ServoProbe;
            servo_changed = 1'b1;
          end else begin
            servo_windows_d = servo_windows_q + 9'd1;
          end
        end

        ServoProbe: begin
          // A confirmed probe keeps the code in use, so it needs no blanking.
          if (servo_verdict == servo_side_q) begin
            servo_code_d  = servo_code_q + 7'(servo_side_q);
            servo_state_d = ServoSeek;
            servo_last_d  = servo_side_q;
          end else begin
            servo_state_d   = ServoHold;
            servo_windows_d = '0;
            servo_changed   = 1'b1;
          end
        end

        default: begin
          servo_state_d = ServoSeek;
          servo_last_d  = 2'sd0;
          servo_side_d  = 2'sd0;
        end
      endcase
    end

    if (acquire_move) begin
      servo_code_d = acquire_code;
    end

    // code written by the driver
    if (offset_write) begin
      servo_code_d    = servo_written_code;
      servo_state_d   = ServoSeek;
      servo_last_d    = 2'sd0;
      servo_side_d    = 2'sd0;
      servo_windows_d = '0;
      servo_changed   = 1'b1;
    end

    if (!servo_run_d) begin
      servo_state_d   = ServoSeek;
      servo_last_d    = 2'sd0;
      servo_side_d    = 2'sd0;
      servo_windows_d = '0;
    end

    code_in_use = (servo_state_d == ServoProbe) ? servo_code_d + 7'(servo_side_d) : servo_code_d;
  end

  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      servo_state_q   <= ServoSeek;
      servo_code_q    <= '0;
      servo_last_q    <= 2'sd0;
      servo_side_q    <= 2'sd0;
      servo_windows_q <= '0;
    end else begin
      servo_state_q   <= servo_state_d;
      servo_code_q    <= servo_code_d;
      servo_last_q    <= servo_last_d;
      servo_side_q    <= servo_side_d;
      servo_windows_q <= servo_windows_d;
    end
  end

  // window timing
  // Every window that follows a change of the code in use, and the first
  // after entry, starts with blanked cycles while the loop settles.
  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      servo_blanking_q <= 1'b1;
      servo_timer_q    <= 10'(BlankingCycles - 11'd1);
      servo_sum_q      <= '0;
    end else if (!servo_run_d || servo_changed) begin
      servo_blanking_q <= 1'b1;
      servo_timer_q    <= 10'(BlankingCycles - 11'd1);
      servo_sum_q      <= '0;
    end else if (servo_running) begin
      if (servo_blanking_q && servo_timer_q == '0) begin
        servo_blanking_q <= 1'b0;
        servo_timer_q    <= window_last(servo_state_q);
      end else if (servo_window_end) begin
        servo_timer_q <= window_last(servo_state_d);
        servo_sum_q   <= '0;
      end else begin
        servo_timer_q <= servo_timer_q - 10'd1;
        servo_sum_q   <= servo_blanking_q ? '0 : servo_sum_next;
      end
    end
  end

  // code outputs
  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      offset <= '0;
    end else begin
      offset <= {code_in_use > 7'sd0,
                 (code_in_use < 7'sd0) ? 6'(-code_in_use) : 6'(code_in_use)};
    end
  end

  assign band   = auto_q ? band_q : band_override_q;
  assign trim   = auto_q ? trim_q : trim_override_q;
  assign nsel   = nsel_q;

endmodule
