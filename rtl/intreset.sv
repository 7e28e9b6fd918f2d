// Integrator reset and overload detector

module intreset #(
    parameter int HOLD_PERIODS = 8,
    parameter int OVERLOAD_RUN = 8
) (
    input  logic       clk,
    input  logic       pd_a,
    input  logic       running,
    input  logic [3:0] slot,
    input  logic [3:0] next_slot,
    input  logic [3:0] code,
    output logic       zi1,
    output logic       zi2,
    output logic       ovl
);

    logic [3:0] held;
    logic [4:0] end_run;
    logic       zero;
    logic       start;
    logic       hold_now;
    logic       overload_now;
    logic       zero_next;

    assign start        = running && next_slot == 4'd0;
    assign hold_now     = held < 4'(HOLD_PERIODS);
    assign overload_now = end_run >= 5'(OVERLOAD_RUN);
    assign zero_next    = (!running || start) ? (hold_now || overload_now) : zero;

    // Decide at each period start whether this period resets the integrators
    always_ff @(posedge clk or posedge pd_a) begin
        if (pd_a) begin
            held <= '0;
            zero <= 1'b1;
            ovl  <= 1'b0;
        end else if (!running || start) begin
            zero <= hold_now || overload_now;
            ovl  <= !hold_now && overload_now;
            if (hold_now) held <= held + 4'd1;
        end
    end

    // Count end codes in a row, from CODE as it is registered after slot 9
    always_ff @(posedge clk or posedge pd_a) begin
        if (pd_a)                                end_run <= '0;
        else if (start && (hold_now || overload_now)) end_run <= '0;
        else if (running && slot == 4'd10) begin
            if (code == 4'd0 || code == 4'd15)
                end_run <= end_run == 5'd31 ? end_run : end_run + 5'd1;
            else
                end_run <= '0;
        end
    end

    // Integrator 1 resets in slots 0-1 while its bottom plates sit at vcmi,
    // integrator 2 in slots 9-15 while its bottom plates sit at vcmi
    always_ff @(posedge clk or posedge pd_a) begin
        if (pd_a) begin
            zi1 <= 1'b0;
            zi2 <= 1'b0;
        end else begin
            zi1 <= zero_next && next_slot <= 4'd1;
            zi2 <= zero_next && next_slot >= 4'd9;
        end
    end

endmodule
