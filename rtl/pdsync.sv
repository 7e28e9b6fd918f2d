// Power-down synchronizer

module pdsync (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic pd_a
);

    logic       request;
    logic [1:0] stages;

    assign request = pd | ~rst_n;

    // Assert at once, release after two CLK edges
    always_ff @(posedge clk or posedge request) begin
        if (request) stages <= 2'b11;
        else         stages <= {stages[0], 1'b0};
    end

    assign pd_a = stages[1];

endmodule
