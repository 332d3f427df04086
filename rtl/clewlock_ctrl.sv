// =============================================================================
// clewlock_ctrl.sv  clewlock sequencer, band search, lock and registers
// =============================================================================

module clewlock_ctrl (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       standby,
    input  logic       slip,
    input  logic       dn,
    input  logic       window_edge,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [3:0] band,
    output logic [2:0] m_code,
    output logic       run,
    output logic       v2i_en,
    output logic       hold,
    output logic       preset,
    output logic       pfd_clear,
    output logic       restart,
    output logic [7:0] slice_en,
    output logic       bias_en,
    output logic       locked,
    output logic       ref_lost,
    output logic       cal_fail,
    output logic [7:0] reg_rdata
);

    // =========================================================================
    // Constants
    // =========================================================================

    // Cycle counts are reference cycles unless named otherwise.
    localparam int PRESET_CYCLES  = 256;  // filter to VCM from either rail
    localparam int SETTLE_CYCLES  = 16;
    localparam int WINDOW_CYCLES  = 64;
    localparam int RESULT_CYCLES  = 32;   // a ring that returns no count reads 0
    localparam int TARGET_COUNT   = 64;
    localparam int REACH_LOW      = 47;   // reference 1.36 times an end band's frequency
    localparam int REACH_HIGH     = 98;   // reference 0.65 times an end band's frequency
    localparam int LOCK_CYCLES    = 16;
    localparam int UNLOCK_CYCLES  = 4;
    localparam int WAKE_CHECK     = 2;    // S_TRACK timer of the dead-ring check
    localparam int RELOCK_CYCLES  = 256;
    localparam int RELEASE_CYCLES = 2;
    localparam int WAKE_CYCLES    = 8;    // bias restart at the slowest corner, 3 times over
    localparam int LOST_LOCKED    = 4;    // divided cycles
    localparam int LOST_SEARCH    = 64;   // divided cycles

    // Register addresses
    localparam logic [3:0] ADDR_CTRL   = 4'd0;
    localparam logic [3:0] ADDR_BAND   = 4'd1;
    localparam logic [3:0] ADDR_PUMP   = 4'd2;
    localparam logic [3:0] ADDR_STATUS = 4'd3;
    localparam logic [3:0] ADDR_COUNT  = 4'd4;

    // Sequencer states, as read in STATUS[7:4]
    localparam logic [3:0] S_OFF      = 4'd0;
    localparam logic [3:0] S_POWER    = 4'd1;
    localparam logic [3:0] S_SETTLE   = 4'd2;
    localparam logic [3:0] S_COUNT    = 4'd3;
    localparam logic [3:0] S_RELEASE  = 4'd4;
    localparam logic [3:0] S_CLOSE    = 4'd5;
    localparam logic [3:0] S_TRACK    = 4'd6;
    localparam logic [3:0] S_CAL_FAIL = 4'd7;
    localparam logic [3:0] S_STANDBY  = 4'd8;
    localparam logic [3:0] S_WAKE     = 4'd9;
    localparam logic [3:0] S_LOST     = 4'd10;

    // =========================================================================
    // Reset and synchronisers
    // =========================================================================

    logic rst_ref_n;
    logic rst_count_n;
    logic standby_pin;
    logic slip_sync;
    logic window_edge_sync;
    logic lost_standby;
    logic lost_standby_sync;
    logic done;
    logic done_sync;
    logic done_last;
    logic dn_hold;
    logic ref_lost_sync;

    clewlock_sync #(.RESET(1'b0)) reset_ref_flops (
        .clk (ref_clk), .rst_n (rst_n), .d (1'b1), .q (rst_ref_n)
    );

    clewlock_sync #(.RESET(1'b0)) reset_count_flops (
        .clk (div_clk), .rst_n (rst_n), .d (1'b1), .q (rst_count_n)
    );

    clewlock_sync #(.RESET(1'b0)) standby_flops (
        .clk (ref_clk), .rst_n (rst_ref_n), .d (standby), .q (standby_pin)
    );

    // slip reads as set until the detector has given a verdict.
    clewlock_sync #(.RESET(1'b1)) slip_flops (
        .clk (ref_clk), .rst_n (rst_ref_n), .d (slip), .q (slip_sync)
    );

    clewlock_sync #(.RESET(1'b0)) window_edge_flops (
        .clk (ref_clk), .rst_n (rst_ref_n), .d (window_edge), .q (window_edge_sync)
    );

    clewlock_sync #(.RESET(1'b0)) lost_standby_flops (
        .clk (ref_clk), .rst_n (rst_ref_n), .d (lost_standby), .q (lost_standby_sync)
    );

    clewlock_sync #(.RESET(1'b0)) done_flops (
        .clk (ref_clk), .rst_n (rst_ref_n), .d (done), .q (done_sync)
    );

    // ref_lost sets these flops at once, since no ref_clk edge may come, and
    // they release on ref_clk edges once the reference is back.
    /* verilator lint_off SYNCASYNCNET */
    clewlock_sync #(.RESET(1'b1)) ref_lost_flops (
        .clk (ref_clk), .rst_n (!ref_lost), .d (1'b0), .q (ref_lost_sync)
    );

    // A missing reference edge while locked lets DN run until the pump holds,
    // which moves the ring by up to half a nanosecond. The DN hold therefore
    // gates the output at once, and locked needs a fresh qualification.
    logic held_sync;
    clewlock_sync #(.RESET(1'b1)) held_flops (
        .clk (ref_clk), .rst_n (!dn_hold), .d (1'b0), .q (held_sync)
    );
    /* verilator lint_on SYNCASYNCNET */

    // First divided edge after the ring's release
    // The flop is cleared while the ring is held, when the divided clock is
    // stopped, so its reset is released with no divided edge near it.
    logic div_seen;
    logic div_seen_sync;
    logic ring_live_n;

    assign ring_live_n = rst_n && run;

    always_ff @(posedge div_clk or negedge ring_live_n) begin
        if (!ring_live_n)
            div_seen <= 1'b0;
        else
            div_seen <= 1'b1;
    end

    clewlock_sync #(.RESET(1'b0)) div_seen_flops (
        .clk (ref_clk), .rst_n (rst_ref_n), .d (div_seen), .q (div_seen_sync)
    );

    // =========================================================================
    // Registers
    // =========================================================================

    logic       ctrl_enable;
    logic       ctrl_standby;
    logic [3:0] ctrl_m;
    logic [3:0] band_code;
    logic       band_override;
    logic [7:0] slices;
    logic       illegal_m;
    logic [7:0] count_last;
    logic [3:0] m_active;
    logic [3:0] write_m;
    logic       write_legal;
    logic [3:0] state;
    logic       locked_q;
    logic       cal_fail_q;
    logic [3:0] band_q;

    assign write_m     = reg_wdata[7:4];
    assign write_legal = write_m >= 4'd4 && write_m <= 4'd8;

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ctrl_enable   <= 1'b1;
            ctrl_standby  <= 1'b0;
            ctrl_m        <= 4'd8;
            band_code     <= 4'd0;
            band_override <= 1'b0;
            slices        <= 8'hff;
            illegal_m     <= 1'b0;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_CTRL:
                    // An illegal M voids the whole write.
                    if (write_legal) begin
                        ctrl_enable  <= reg_wdata[0];
                        ctrl_standby <= reg_wdata[1];
                        ctrl_m       <= write_m;
                        illegal_m    <= 1'b0;
                    end else begin
                        illegal_m    <= 1'b1;
                    end
                ADDR_BAND: begin
                    band_code     <= reg_wdata[3:0];
                    band_override <= reg_wdata[4];
                end
                ADDR_PUMP:
                    slices <= reg_wdata;
                default: ;
            endcase
        end
    end

    // Read port
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n)
            reg_rdata <= '0;
        else
            case (reg_addr)
                ADDR_CTRL:   reg_rdata <= {ctrl_m, 2'b00, ctrl_standby, ctrl_enable};
                ADDR_BAND:   reg_rdata <= {3'b000, band_override, band};
                ADDR_PUMP:   reg_rdata <= slices;
                ADDR_STATUS: reg_rdata <= {state, illegal_m, cal_fail_q, ref_lost_sync,
                                           locked_q && !ref_lost_sync};
                ADDR_COUNT:  reg_rdata <= count_last;
                default:     reg_rdata <= '0;
            endcase
    end

    // =========================================================================
    // Reference toggles for the loss-of-reference detector
    // =========================================================================

    logic       ref_toggle;
    logic [3:0] ref_eighth;

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ref_toggle <= 1'b0;
            ref_eighth <= '0;
        end else begin
            ref_toggle <= ~ref_toggle;
            ref_eighth <= ref_eighth + 4'd1;
        end
    end

    // =========================================================================
    // Divided-clock blocks
    // =========================================================================

    logic [7:0] count_result;
    logic       window;
    logic       lor_clear;
    logic       standby_request;

    assign standby_request = standby_pin || ctrl_standby;

    clewlock_count band_count (
        .div_clk (div_clk),
        .rst_n   (rst_count_n),
        .window  (window),
        .result  (count_result),
        .done    (done)
    );

    // The raw standby pin joins the register bit here, because this side
    // must see the request while ref_clk is stopped.
    clewlock_lor #(
        .LOST_LOCKED (LOST_LOCKED),
        .LOST_SEARCH (LOST_SEARCH)
    ) lor (
        .div_clk      (div_clk),
        .rst_n        (rst_n),
        .clear        (lor_clear),
        .ref_toggle   (ref_toggle),
        .ref_slow     (ref_eighth[3]),
        .armed        (locked_q),
        .standby      (standby || ctrl_standby),
        .dn           (dn),
        .ref_lost     (ref_lost),
        .dn_hold      (dn_hold),
        .lost_standby (lost_standby)
    );

    // =========================================================================
    // Sequencer
    // =========================================================================

    logic [3:0]        state_next;
    logic [8:0]        timer;
    logic [8:0]        timer_next;
    logic [4:0]        clean;
    logic [2:0]        flagged;
    logic              was_locked;
    logic              band_valid;
    logic              first_step;
    logic              slower;
    logic signed [9:0] previous_error;
    logic signed [9:0] error;
    logic        [9:0] magnitude;
    logic        [9:0] previous_magnitude;
    logic              result_ready;
    logic              result_missing;
    logic        [7:0] result;
    logic              at_end;
    logic              m_pending;
    logic              lock_seen;
    logic              failed_lock;
    logic              woke;
    logic              dead_ring;
    logic        [1:0] failures;
    logic              retry;
    logic        [3:0] other_band;
    logic        [3:0] back_band;
    logic        [3:0] near_band;

    assign result_ready       = state == S_COUNT && timer >= 9'(WINDOW_CYCLES) && (done_sync != done_last);
    assign result_missing     = state == S_COUNT && timer >= 9'(WINDOW_CYCLES + RESULT_CYCLES);
    assign result             = result_ready ? count_result : 8'd0;
    assign error              = $signed({2'b00, result}) - 10'(TARGET_COUNT);
    assign magnitude          = error < 0 ? 10'(-error) : 10'(error);
    assign previous_magnitude = previous_error < 0 ? 10'(-previous_error) : 10'(previous_error);
    assign at_end             = slower ? band_q == 4'd15 : band_q == 4'd0;
    assign m_pending          = ctrl_m != m_active;
    assign back_band          = slower ? band_q - 4'd1 : band_q + 4'd1;
    assign near_band          = error > 0 ? (band_q == 4'd15 ? 4'd14 : band_q + 4'd1)
                                          : (band_q == 4'd0  ? 4'd1  : band_q - 4'd1);

    // A closing that gives no lock within the relock time, or reaches a
    // window edge before lock, is a failed lock. Once locked has risen the
    // same events start a new search that is not counted.
    assign failed_lock        = state == S_TRACK && !lock_seen && !m_pending &&
                                (window_edge_sync || timer == 9'(RELOCK_CYCLES - 1));

    // A ring released from standby that gives no divided edge within two
    // reference cycles leads to a full start-up. The timer restarts one
    // cycle after the release, and the synchroniser adds two.
    assign dead_ring          = state == S_TRACK && woke && timer == 9'(WAKE_CHECK) && !div_seen_sync;

    always_comb begin
        state_next = state;
        timer_next = timer + 9'd1;

        if (state != S_OFF && !ctrl_enable) begin
            state_next = S_OFF;
        end else if (state != S_OFF && state != S_STANDBY && (lost_standby_sync ||
                     (ref_lost_sync && standby_request))) begin
            // Standby wins over recovery when the reference returns.
            state_next = S_STANDBY;
        end else if (state != S_OFF && state != S_STANDBY && state != S_LOST && ref_lost_sync) begin
            state_next = S_LOST;
        end else if (state != S_OFF && state != S_STANDBY && standby_request) begin
            state_next = S_STANDBY;
        end else begin
            case (state)
                S_OFF:
                    if (ctrl_enable && !standby_request)
                        state_next = S_POWER;

                S_POWER:
                    if (timer == 9'(PRESET_CYCLES - 1))
                        state_next = band_override || retry ? S_RELEASE : S_SETTLE;

                S_SETTLE:
                    if (timer == 9'(SETTLE_CYCLES - 1))
                        state_next = S_COUNT;

                S_COUNT:
                    if (result_ready || result_missing) begin
                        if (error == 0)
                            state_next = m_pending ? S_POWER : S_RELEASE;
                        else if (!first_step && ((error > 0) != slower))
                            // Crossed the target, so one of the last two bands is best.
                            state_next = m_pending ? S_POWER : S_RELEASE;
                        else if (!first_step ? at_end : (error > 0 ? band_q == 4'd15 : band_q == 4'd0))
                            // An end band is refused from its count only beyond the
                            // widest fine range of any corner (2.05 at slow-cold),
                            // because the count is taken at zero control. Nearer
                            // than that, closing the loop decides.
                            state_next = result < 8'(REACH_LOW) || result > 8'(REACH_HIGH) ? S_CAL_FAIL
                                       : m_pending                                           ? S_POWER
                                       :                                                       S_RELEASE;
                        else
                            state_next = S_SETTLE;
                    end

                S_RELEASE:
                    if (timer == 9'(RELEASE_CYCLES - 1))
                        state_next = S_CLOSE;

                S_CLOSE:
                    state_next = S_TRACK;

                S_TRACK:
                    if (dead_ring)
                        state_next = S_POWER;
                    else if (failed_lock)
                        state_next = failures == 2'd2 ? S_CAL_FAIL : S_POWER;
                    else if (m_pending || window_edge_sync)
                        state_next = S_POWER;
                    else if (was_locked && !locked_q && timer == 9'(RELOCK_CYCLES - 1))
                        state_next = S_POWER;

                S_CAL_FAIL:
                    if (m_pending)
                        state_next = S_POWER;

                S_STANDBY:
                    // Leave only once the divided-clock side has been cleared.
                    if (!standby_request && !lost_standby_sync && !ref_lost_sync && timer >= 9'd3)
                        state_next = band_valid && !m_pending && !cal_fail_q ? S_WAKE : S_POWER;

                S_WAKE:
                    if (timer == 9'(WAKE_CYCLES - 1))
                        state_next = S_CLOSE;

                S_LOST:
                    if (!ref_lost_sync)
                        state_next = band_valid && !m_pending ? S_RELEASE : S_POWER;

                default:
                    state_next = S_POWER;
            endcase
        end

        if (state_next != state)
            timer_next = '0;
        else if (timer == 9'h1ff)
            timer_next = timer;
    end

    // State, search and lock
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state          <= S_POWER;
            timer          <= '0;
            band_q         <= 4'd8;
            band_valid     <= 1'b0;
            cal_fail_q     <= 1'b0;
            first_step     <= 1'b1;
            slower         <= 1'b0;
            lock_seen      <= 1'b0;
            failures       <= '0;
            retry          <= 1'b0;
            woke           <= 1'b0;
            other_band     <= 4'd8;
            previous_error <= '0;
            count_last     <= '0;
            m_active       <= 4'd8;
            locked_q       <= 1'b0;
            was_locked     <= 1'b0;
            clean          <= '0;
            flagged        <= '0;
            done_last      <= 1'b0;
        end else begin
            state     <= state_next;
            timer     <= timer_next;
            done_last <= done_sync;

            if (state_next == S_CLOSE)
                woke <= state == S_WAKE;

            // Start-up
            if (state_next == S_POWER) begin
                m_active   <= ctrl_m;
                band_valid <= 1'b0;
                cal_fail_q <= 1'b0;
                first_step <= 1'b1;
            end
            if (state == S_POWER && state_next == S_RELEASE) begin
                band_valid <= 1'b1;
                retry      <= 1'b0;
                if (retry && !band_override)
                    band_q <= other_band;
            end

            // Failed-lock count
            // A new M written during the preset of a retry voids the retry,
            // since its other band belongs to the old channel.
            if (failed_lock) begin
                failures <= failures + 2'd1;
                retry    <= failures == 2'd0;
                if (failures == 2'd2)
                    cal_fail_q <= 1'b1;
            end else if ((state_next == S_POWER && state != S_POWER) || (state == S_POWER && m_pending)) begin
                failures <= '0;
                retry    <= 1'b0;
            end

            // The search starts where the channel sits in the band plan
            // (bands 1, 3, 5, 7 and 9 for M = 8 down to 4), so it takes one or
            // two steps at the typical corner.
            if (state == S_POWER && state_next == S_SETTLE)
                band_q <= ((4'd8 - ctrl_m) << 1) | 4'd1;

            // Band search step
            if (state == S_COUNT && (result_ready || result_missing)) begin
                count_last     <= result;
                previous_error <= error;
                first_step     <= 1'b0;
                if (first_step)
                    slower <= error > 0;
                case (state_next)
                    S_SETTLE:
                        band_q <= (first_step ? error > 0 : slower) ? band_q + 4'd1 : band_q - 4'd1;
                    S_CAL_FAIL:
                        cal_fail_q <= 1'b1;
                    default: begin
                        band_valid <= 1'b1;
                        if (error != 0 && !first_step && ((error > 0) != slower) &&
                            previous_magnitude < magnitude) begin
                            band_q     <= back_band;
                            other_band <= band_q;
                        end else begin
                            other_band <= first_step ? near_band : back_band;
                        end
                    end
                endcase
            end

            // Lock qualification, only while the loop is closed
            if (state_next != S_TRACK || state != S_TRACK) begin
                locked_q   <= 1'b0;
                was_locked <= 1'b0;
                lock_seen  <= 1'b0;
                clean      <= '0;
                flagged    <= '0;
            end else if (held_sync) begin
                clean <= '0;
                if (locked_q) begin
                    locked_q   <= 1'b0;
                    was_locked <= 1'b1;
                    timer      <= '0;
                end
            end else if (slip_sync) begin
                clean <= '0;
                if (flagged != 3'(UNLOCK_CYCLES))
                    flagged <= flagged + 3'd1;
                if (locked_q && flagged == 3'(UNLOCK_CYCLES - 1)) begin
                    locked_q   <= 1'b0;
                    was_locked <= 1'b1;
                    timer      <= '0;
                end
            end else begin
                flagged <= '0;
                if (clean != 5'(LOCK_CYCLES))
                    clean <= clean + 5'd1;
                if (!locked_q && clean == 5'(LOCK_CYCLES - 1)) begin
                    locked_q  <= 1'b1;
                    lock_seen <= 1'b1;
                    failures  <= '0;
                end
            end
        end
    end

    // =========================================================================
    // Outputs
    // =========================================================================

    logic bias_q, run_q, hold_q, preset_q;
    logic clear_q, restart_q, lor_clear_q;
    logic clear_request, restart_request;

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            bias_q      <= 1'b1;
            run_q       <= 1'b1;
            hold_q      <= 1'b1;
            preset_q    <= 1'b1;
            lor_clear_q <= 1'b0;
        end else begin
            bias_q      <= state_next != S_OFF && state_next != S_STANDBY;
            run_q       <= state_next != S_OFF && state_next != S_STANDBY && state_next != S_WAKE;
            hold_q      <= state_next != S_TRACK && state_next != S_CLOSE;
            preset_q    <= state_next == S_POWER || state_next == S_SETTLE ||
                           state_next == S_COUNT || state_next == S_CAL_FAIL;
            lor_clear_q <= state == S_OFF || state == S_STANDBY;
        end
    end

    // Restart and clear change on the falling reference edge. The counter's
    // first divided edge comes about half a divided period after restart
    // falls, so it lands near the next rising reference edge and pairs with
    // it in a PFD that was cleared until then.
    //
    // The wake is the exception. Low run holds div2 in reset, so the counter
    // gets no clock and stays in restart through the wake, and restart leaves
    // with run on the rising edge that ends S_WAKE. With the model's held ring
    // the first divided edge comes one reference cycle later; the transistor
    // ring runs through the wake (signoff/pending, dr19_dr23_ring_hold). The
    // PFD clear is released half a cycle after the release.
    assign restart_request = state == S_OFF || state == S_POWER || state == S_RELEASE ||
                             state == S_STANDBY;
    assign clear_request   = state != S_CLOSE && state != S_TRACK;

    always_ff @(negedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            restart_q <= 1'b1;
            clear_q   <= 1'b1;
        end else begin
            restart_q <= restart_request;
            clear_q   <= clear_request;
        end
    end

    logic window_q;

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n)
            window_q <= 1'b0;
        else
            window_q <= state_next == S_COUNT && timer_next < 9'(WINDOW_CYCLES);
    end

    assign window    = window_q;
    assign lor_clear = lor_clear_q;

    // Every pump hold also clears the PFD, so no stale UP or DN survives a
    // hold and the first pulse after it comes from a fresh pair of edges. For
    // that the hold is released on entry to S_CLOSE, half a cycle before the
    // clear, rather than on entry to S_TRACK.
    //
    // ref_lost clears locked and gates the output without a ref_clk edge. A
    // standby request clears it at once as well, because locked is the
    // output gates' enable, outgate latches each phase, and the standby
    // synchroniser would let the pulses of the cycle in which lock is
    // declared through.
    //
    // The V-to-I restarts with the bias on standby exit. Only the ring's
    // release waits for the end of the wake.
    assign band      = band_override ? band_code : band_q;
    assign m_code    = 3'(m_active - 4'd1);
    assign run       = run_q && !lost_standby;
    assign v2i_en    = bias_q && !lost_standby;
    assign bias_en   = bias_q && !lost_standby;
    assign hold      = hold_q || dn_hold || ref_lost || lost_standby;
    assign preset    = preset_q;
    assign pfd_clear = clear_q || hold;
    assign restart   = restart_q || !run_q;
    assign slice_en  = slices;
    assign locked    = locked_q && !ref_lost && !held_sync && !standby && !ctrl_standby;
    assign cal_fail  = cal_fail_q;

endmodule
