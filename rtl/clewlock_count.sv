// =============================================================================
// clewlock_count.sv  band-search frequency count on the divided clock
// =============================================================================

module clewlock_count (
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       window,
    output logic [7:0] result,
    output logic       done
);

    logic       window_sync;
    logic       window_last;
    logic [7:0] count;

    clewlock_sync window_sync_flops (
        .clk   (div_clk),
        .rst_n (rst_n),
        .d     (window),
        .q     (window_sync)
    );

    // Count while the window is open
    // The count saturates, so a ring far above every band still reads as
    // too fast.
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            window_last <= 1'b0;
            count       <= '0;
            result      <= '0;
            done        <= 1'b0;
        end else begin
            window_last <= window_sync;

            if (window_sync && !window_last)
                count <= 8'd1;
            else if (window_sync && count != 8'hff)
                count <= count + 8'd1;

            // Result and toggle
            // result is held until the next window closes, so the ref_clk
            // side can take it whole once it sees done change.
            if (!window_sync && window_last) begin
                result <= count;
                done   <= ~done;
            end
        end
    end

endmodule
