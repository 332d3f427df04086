// =============================================================================
// clewlock_lor.sv  loss-of-reference detector and pump hold
// =============================================================================

// Every flop here runs on the falling divided edge. In lock the reference
// edges fall on rising divided edges, so sampling half a period away keeps
// the reference toggles and DN clear of the sampling point.
module clewlock_lor #(
    parameter int LOST_LOCKED = 4,
    parameter int LOST_SEARCH = 64
) (
    input  logic div_clk,
    input  logic rst_n,
    input  logic clear,
    input  logic ref_toggle,
    input  logic ref_slow,
    input  logic armed,
    input  logic standby,
    input  logic dn,
    output logic ref_lost,
    output logic dn_hold,
    output logic lost_standby
);

    logic       local_rst_n;
    logic       reset_meta, reset_sync;
    logic       toggle_meta, toggle_sync, toggle_last;
    logic       slow_meta, slow_sync, slow_last;
    logic       armed_meta, armed_sync;
    logic       standby_meta, standby_sync;
    logic       marked;
    logic       hold_mark;
    logic [6:0] quiet;
    logic       activity;
    logic [6:0] limit;

    // Reset and clear
    // clear comes from the ref_clk side in standby, when the ring is stopped,
    // so it is released with no divided edge near it.
    assign local_rst_n = rst_n && !clear;

    always_ff @(negedge div_clk or negedge local_rst_n) begin
        if (!local_rst_n) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    // Synchronisers
    always_ff @(negedge div_clk or negedge reset_sync) begin
        if (!reset_sync) begin
            toggle_meta  <= 1'b0;
            toggle_sync  <= 1'b0;
            toggle_last  <= 1'b0;
            slow_meta    <= 1'b0;
            slow_sync    <= 1'b0;
            slow_last    <= 1'b0;
            armed_meta   <= 1'b0;
            armed_sync   <= 1'b0;
            standby_meta <= 1'b0;
            standby_sync <= 1'b0;
        end else begin
            toggle_meta  <= ref_toggle;
            toggle_sync  <= toggle_meta;
            toggle_last  <= toggle_sync;
            slow_meta    <= ref_slow;
            slow_sync    <= slow_meta;
            slow_last    <= slow_sync;
            armed_meta   <= armed;
            armed_sync   <= armed_meta;
            standby_meta <= standby;
            standby_sync <= standby_meta;
        end
    end

    // The per-edge toggle serves lock, where the divided clock runs at the
    // reference rate. The slow toggle changes every eighth reference edge, so
    // a slow ring during the search still sees it change between samples.
    assign activity = (toggle_sync ^ toggle_last) | (slow_sync ^ slow_last);
    assign limit    = armed_sync ? 7'(LOST_LOCKED) : 7'(LOST_SEARCH);

    // Reference watchdog
    always_ff @(negedge div_clk or negedge reset_sync) begin
        if (!reset_sync) begin
            quiet    <= '0;
            ref_lost <= 1'b0;
        end else if (activity) begin
            quiet    <= '0;
            ref_lost <= 1'b0;
        end else begin
            if (quiet != 7'h7f)
                quiet <= quiet + 7'd1;
            if (quiet + 7'd1 >= limit)
                ref_lost <= 1'b1;
        end
    end

    // Pump hold on a missing reference edge
    // DN is launched by the rising divided edge, so it is taken here as a
    // half-cycle path with no synchroniser, and the pump holds at the first
    // falling edge that finds it set. In lock DN ends long before that edge.
    // One edge later the synchronised reference toggle is recorded, and any
    // reference edge after that releases the hold unless ref_lost has set.
    always_ff @(negedge div_clk or negedge reset_sync) begin
        if (!reset_sync) begin
            dn_hold   <= 1'b0;
            marked    <= 1'b0;
            hold_mark <= 1'b0;
        end else if (!armed_sync) begin
            dn_hold   <= 1'b0;
            marked    <= 1'b0;
        end else if (!dn_hold && dn) begin
            dn_hold   <= 1'b1;
            marked    <= 1'b0;
        end else if (dn_hold && !marked) begin
            marked    <= 1'b1;
            hold_mark <= toggle_sync;
        end else if (dn_hold && !ref_lost && toggle_sync != hold_mark) begin
            dn_hold   <= 1'b0;
            marked    <= 1'b0;
        end
    end

    // Standby without a reference
    // The request is acted on here because the ref_clk side has no clock.
    // Stopping the ring stops this clock too, so the flop stays set until
    // clear arrives from the ref_clk side.
    always_ff @(negedge div_clk or negedge reset_sync) begin
        if (!reset_sync)
            lost_standby <= 1'b0;
        else if (ref_lost && standby_sync)
            lost_standby <= 1'b1;
    end

endmodule
