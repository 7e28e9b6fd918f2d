// Data-weighted averaging of the feedback DAC

module dwa (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd_a,
    input  logic [3:0]  slot,
    input  logic        running,
    input  logic [3:0]  bits,
    output logic [14:0] dac,
    output logic        dac_o,
    output logic [3:0]  code
);

    localparam int UNITS = 15;

    logic [3:0] pointer;
    logic [3:0] offset [UNITS];
    logic [3:0] count;
    logic [4:0] pointer_sum;

    // Precompute unit offsets from the pointer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < UNITS; i++) offset[i] <= 4'(i);
        end else begin
            for (int i = 0; i < UNITS; i++) begin
                if (4'(i) >= pointer) offset[i] <= 4'(i) - pointer;
                else                  offset[i] <= 4'(i) + 4'(UNITS) - pointer;
            end
        end
    end

    // Load unit selects at slot 9, clear at slot 1
    always_ff @(posedge clk or posedge pd_a) begin
        if (pd_a) begin
            dac   <= '0;
            dac_o <= 1'b0;
        end else if (running && slot == 4'd8) begin
            for (int i = 0; i < UNITS; i++) dac[i] <= offset[i] < bits;
            dac_o <= 1'b1;
        end else if (slot == 4'd0) begin
            dac   <= '0;
            dac_o <= 1'b0;
        end
    end

    // Count the selects that were loaded
    always_comb begin
        count = 4'd0;
        for (int i = 0; i < UNITS; i++) count = count + 4'(dac[i]);
    end

    assign pointer_sum = 5'(pointer) + 5'(count);

    // Take code and next pointer from the registered selects
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pointer <= 4'd0;
            code    <= 4'd0;
        end else if (running && slot == 4'd9) begin
            code    <= count;
            pointer <= pointer_sum >= 5'(UNITS) ? 4'(pointer_sum - 5'(UNITS)) : pointer_sum[3:0];
        end
    end

endmodule
