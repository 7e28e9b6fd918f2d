// Modulator logic

module gopshare_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        cmp_p,
    input  logic        cmp_n,
    input  logic        cmp_rdy,
    output logic        ph_rst,
    output logic        ph_trk,
    output logic        ph_i2,
    output logic        ph_add,
    output logic        ph_ca2,
    output logic        ph_i1,
    output logic        cmp_clk,
    output logic [2:0]  up,
    output logic [2:0]  dn,
    output logic [14:0] dac,
    output logic        dac_o,
    output logic [3:0]  code,
    output logic        pd_a,
    output logic        pd_an,
    output logic        cut,
    output logic        zi1,
    output logic        zi2,
    output logic        ovl
);

    logic [3:0] slot;
    logic [3:0] next_slot;
    logic       running;
    logic       sar_arm;
    logic       sar_clear;
    logic       done;
    logic [3:0] bits;

    // The SAR takes its bits from cmp_p alone
    logic unused_cmp_n;
    assign unused_cmp_n = cmp_n;

    pdsync u_pdsync (
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (pd),
        .pd_a  (pd_a),
        .pd_an (pd_an)
    );

    phasegen u_phasegen (
        .clk       (clk),
        .pd_a      (pd_a),
        .slot      (slot),
        .running   (running),
        .ph_rst    (ph_rst),
        .ph_trk    (ph_trk),
        .ph_i2     (ph_i2),
        .ph_add    (ph_add),
        .ph_ca2    (ph_ca2),
        .ph_i1     (ph_i1),
        .sar_arm   (sar_arm),
        .sar_clear (sar_clear),
        .next_slot (next_slot)
    );

    sarlogic u_sarlogic (
        .cmp_rdy   (cmp_rdy),
        .cmp_p     (cmp_p),
        .sar_arm   (sar_arm),
        .sar_clear (sar_clear),
        .cmp_clk   (cmp_clk),
        .up        (up),
        .dn        (dn),
        .done      (done),
        .bits      (bits)
    );

    dwa u_dwa (
        .clk     (clk),
        .rst_n   (rst_n),
        .pd_a    (pd_a),
        .slot    (slot),
        .running (running),
        .bits    (bits),
        .dac     (dac),
        .dac_o   (dac_o),
        .code    (code)
    );

    intreset u_intreset (
        .clk       (clk),
        .pd_a      (pd_a),
        .running   (running),
        .slot      (slot),
        .next_slot (next_slot),
        .code      (code),
        .zi1       (zi1),
        .zi2       (zi2),
        .ovl       (ovl)
    );

    // Flag a conversion cut short at slot 9, held through slot 15
    always_ff @(posedge clk or posedge pd_a) begin
        if (pd_a)                        cut <= 1'b0;
        else if (running && slot == 4'd8) cut <= ~done;
        else if (slot == 4'd15)          cut <= 1'b0;
    end

endmodule
