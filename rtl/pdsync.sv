// Power-down synchronizer

module pdsync (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic pd_a,
    output logic pd_an
);

    logic       request;
    logic [1:0] stages;
    logic [1:0] analog_stages;

    assign request = pd | ~rst_n;

    // Hold the logic: assert at once, release after two CLK edges
    always_ff @(posedge clk or posedge request) begin
        if (request) stages <= 2'b11;
        else         stages <= {stages[0], 1'b0};
    end

    // Power the analog blocks down on PD alone, so that a logic reset leaves them biased
    always_ff @(posedge clk or posedge pd or negedge rst_n) begin
        if (pd)          analog_stages <= 2'b11;
        else if (!rst_n) analog_stages <= 2'b00;
        else             analog_stages <= {analog_stages[0], 1'b0};
    end

    assign pd_a  = stages[1];
    assign pd_an = analog_stages[1];

endmodule
