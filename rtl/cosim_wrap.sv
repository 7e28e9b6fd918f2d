// Logic wrapper for d_cosim
//
// d_cosim pin n carries the vector bit listed below. Pin 0 is the MSB.
//
//   inputs[5:0]     pin  0 clk, 1 rst_n, 2 pd, 3 cmp_p, 4 cmp_n, 5 cmp_rdy
//
//   outputs[37:0]   pin  0 ph_rst, 1 ph_trk, 2 ph_i2, 3 ph_add, 4 ph_ca2,
//                        5 ph_i1, 6 cmp_clk, 7 up[2], 8 up[1], 9 up[0],
//                        10 dn[2], 11 dn[1], 12 dn[0], 13 dac_o,
//                        14 to 28 dac[14] down to dac[0] (dac[i] on pin 28-i),
//                        29 to 32 code[3] down to code[0], 33 pd_an, 34 cut,
//                        35 zi1, 36 zi2, 37 ovl

module cosim_wrap (
    input  logic [5:0]  inputs,
    output logic [37:0] outputs
);

    logic        ph_rst, ph_trk, ph_i2, ph_add, ph_ca2, ph_i1;
    logic        cmp_clk, dac_o, pd_a, pd_an, cut, zi1, zi2, ovl;
    logic [2:0]  up, dn;
    logic [14:0] dac;
    logic [3:0]  code;

    // pd_a holds the logic only; the analog blocks take pd_an
    logic unused_pd_a;
    assign unused_pd_a = pd_a;

    gopshare_logic u_logic (
        .clk     (inputs[5]),
        .rst_n   (inputs[4]),
        .pd      (inputs[3]),
        .cmp_p   (inputs[2]),
        .cmp_n   (inputs[1]),
        .cmp_rdy (inputs[0]),
        .ph_rst  (ph_rst),
        .ph_trk  (ph_trk),
        .ph_i2   (ph_i2),
        .ph_add  (ph_add),
        .ph_ca2  (ph_ca2),
        .ph_i1   (ph_i1),
        .cmp_clk (cmp_clk),
        .up      (up),
        .dn      (dn),
        .dac     (dac),
        .dac_o   (dac_o),
        .code    (code),
        .pd_a    (pd_a),
        .pd_an   (pd_an),
        .cut     (cut),
        .zi1     (zi1),
        .zi2     (zi2),
        .ovl     (ovl)
    );

    // Report every eighth period, so that a long run shows its progress
    int unsigned periods_done;

    always_ff @(posedge ph_trk or negedge inputs[4]) begin
        if (!inputs[4]) begin
            periods_done <= 0;
        end else begin
            periods_done <= periods_done + 1;
            if (periods_done % 8 == 7) begin
                $display("cosim: %0d periods", periods_done + 1);
                $fflush;
            end
        end
    end

    assign outputs = {ph_rst, ph_trk, ph_i2, ph_add, ph_ca2, ph_i1, cmp_clk,
                      up, dn, dac_o, dac, code, pd_an, cut, zi1, zi2, ovl};

endmodule
