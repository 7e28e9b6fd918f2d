// Slot counter and phases

module phasegen (
    input  logic       clk,
    input  logic       pd_a,
    output logic [3:0] slot,
    output logic       running,
    output logic       ph_rst,
    output logic       ph_trk,
    output logic       ph_i2,
    output logic       ph_add,
    output logic       ph_ca2,
    output logic       ph_i1,
    output logic       sar_arm,
    output logic       sar_clear,
    output logic [3:0] next_slot
);

    // Hold slot 0 for the first edge after release so that the period starts there
    assign next_slot = running ? slot + 4'd1 : 4'd0;

    // Register every phase from the next slot
    always_ff @(posedge clk or posedge pd_a) begin
        if (pd_a) begin
            slot      <= 4'd0;
            running   <= 1'b0;
            ph_rst    <= 1'b0;
            ph_trk    <= 1'b0;
            ph_i2     <= 1'b0;
            ph_add    <= 1'b0;
            ph_ca2    <= 1'b0;
            ph_i1     <= 1'b0;
            sar_arm   <= 1'b0;
            sar_clear <= 1'b1;
        end else begin
            slot      <= next_slot;
            running   <= 1'b1;
            ph_rst    <= next_slot == 4'd0 || next_slot == 4'd8;
            ph_trk    <= next_slot <= 4'd1;
            ph_i2     <= next_slot >= 4'd1 && next_slot <= 4'd7;
            ph_add    <= next_slot >= 4'd2 && next_slot <= 4'd3;
            ph_ca2    <= next_slot >= 4'd4 && next_slot <= 4'd7;
            ph_i1     <= next_slot >= 4'd9;
            sar_arm   <= next_slot >= 4'd4 && next_slot <= 4'd8;
            sar_clear <= next_slot >= 4'd12 || next_slot <= 4'd3;
        end
    end

endmodule
