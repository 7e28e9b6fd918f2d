// Self-timed SAR sequencing

module sarlogic (
    input  logic       cmp_rdy,
    input  logic       cmp_p,
    input  logic       sar_arm,
    input  logic       sar_clear,
    output logic       cmp_clk,
    output logic [2:0] up,
    output logic [2:0] dn,
    output logic       done,
    output logic [3:0] bits
);

    logic [4:0] pending;
    logic       lsb;

    // Capture each decision on ready, MSB first
    always_ff @(posedge cmp_rdy or posedge sar_clear) begin
        if (sar_clear) begin
            pending <= 5'b10000;
            up      <= 3'b000;
            dn      <= 3'b000;
            lsb     <= 1'b0;
        end else begin
            if (!pending[0]) pending <= pending >> 1;
            if (pending[4]) begin dn[2] <= cmp_p; up[2] <= ~cmp_p; end
            if (pending[3]) begin dn[1] <= cmp_p; up[1] <= ~cmp_p; end
            if (pending[2]) begin dn[0] <= cmp_p; up[0] <= ~cmp_p; end
            if (pending[1]) lsb <= cmp_p;
        end
    end

    assign done = pending[0];

    // Fill a cut conversion with 1 in the pending bit and 0 below it, so the
    // code lands mid-interval of the bits decided. A pending decision is slow
    // because its residue sits near that threshold, which is where this code
    // points.
    assign bits = {dn, lsb} | pending[4:1];

    // Evaluate while armed, ready low and bits left. Ready rising drops the
    // clock as it counts the decision, and only a new evaluation can raise
    // ready again. Done must be set before ready falls after the last bit,
    // which the comparator reset and its ready delay (0.25 ns or more) cover.
    assign cmp_clk = sar_arm & ~cmp_rdy & ~done;

endmodule
