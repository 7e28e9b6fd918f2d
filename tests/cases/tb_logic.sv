// Logic testbench
`timescale 1ns / 1fs

module tb_logic;

    localparam real HALF_PERIOD = 0.78125;
    localparam int  PERIODS = 240;
    localparam int  UNITS = 15;
    localparam int  HOLD_PERIODS = 8;
    localparam int  OVERLOAD_RUN = 8;

    logic        clk;
    logic        clock_enable;
    logic        rst_n;
    logic        pd;
    logic        cmp_p;
    logic        cmp_n;
    logic        cmp_rdy;
    logic        ph_rst, ph_trk, ph_i2, ph_add, ph_ca2, ph_i1, cmp_clk;
    logic [2:0]  up, dn;
    logic [14:0] dac;
    logic        dac_o;
    logic [3:0]  code;
    logic        pd_a, pd_an, cut;
    logic        zi1, zi2, ovl;

    gopshare_logic dut (.*);

    int seed = 20251;
    int failures = 0;
    int reset_unknowns = 0;
    int checked_periods = 0;
    int cut_periods = 0;
    int held_periods = 0;
    int overload_periods = 0;

    // Clock
    always begin
        #(HALF_PERIOD);
        if (clock_enable) clk = ~clk;
        else              clk = 1'b0;
    end

    // Comparator model
    real adder = 0.0;
    int  allowed = 4;
    int  decisions = 0;
    real decision_delay = 0.45;

    function automatic real threshold();
        return 8.0 + 4.0 * (int'(dn[2]) - int'(up[2])) + 2.0 * (int'(dn[1]) - int'(up[1]))
               + (int'(dn[0]) - int'(up[0]));
    endfunction

    always @(posedge cmp_clk) begin
        #(decision_delay);
        if (cmp_clk && (allowed == 4 || decisions < allowed)) begin
            cmp_p = adder > threshold();
            cmp_n = ~cmp_p;
            #0.25;
            if (cmp_clk) begin
                cmp_rdy = 1'b1;
                decisions++;
            end
        end
    end

    always @(negedge cmp_clk) begin
        #0.3;
        cmp_rdy = 1'b0;
        cmp_p = 1'b0;
        cmp_n = 1'b0;
    end

    // Report a mismatch
    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("  FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // Count unknown output bits after reset
    logic [38:0] all_outputs;
    assign all_outputs = {ph_rst, ph_trk, ph_i2, ph_add, ph_ca2, ph_i1, cmp_clk,
                          up, dn, dac_o, dac, code, pd_a, pd_an, cut, zi1, zi2, ovl};
    logic reset_seen = 1'b0;

    always @(negedge clk or posedge cmp_clk or negedge cmp_clk) begin
        if (reset_seen && $isunknown(all_outputs)) begin
            reset_unknowns++;
            if (reset_unknowns <= 5) $display("  unknown output at %0.3f ns: %b", $realtime, all_outputs);
        end
    end

    // Reference slot counter
    int  slot = 0;
    bit  running = 1'b0;
    bit  pd_a_before = 1'b1;

    always @(posedge clk) begin
        if (pd_a_before) begin
            running = 1'b0;
            slot = 0;
        end else if (!running) begin
            running = 1'b1;
            slot = 0;
        end else begin
            slot = (slot + 1) % 16;
        end
    end

    always @(negedge clk) pd_a_before = pd_a;

    // Reference conversion and DWA
    int  pointer = 0;
    int  target = 0;
    int  expected_code = 0;
    bit  period_started = 1'b0;
    bit  loaded = 1'b0;
    int  held_units [UNITS];
    int  hold_pattern = 0;
    int  force_code = -1;

    // Reference integrator reset and overload detector
    int  ref_held = 0;
    int  ref_run = 0;
    bit  ref_zero = 1'b0;
    bit  ref_ovl = 1'b0;

    function automatic int filled_code(input int value, input int taken);
        int result;
        result = value & (4'hF << (4 - taken));
        if (taken < 4) result |= 1 << (3 - taken);
        return result;
    endfunction

    function automatic bit unit_selected(input int unit, input int ptr, input int count);
        return ((unit - ptr + UNITS) % UNITS) < count;
    endfunction

    // Check every slot at mid-slot
    always @(negedge clk) begin
        if (!reset_seen) begin
        end else if (!running || pd_a) begin
            if ({ph_rst, ph_trk, ph_i2, ph_add, ph_ca2, ph_i1, cmp_clk, dac_o, dac, zi1, zi2, ovl} != '0)
                fail("outputs not low while held");
            if (pd_a) begin
                period_started = 1'b0;
                loaded = 1'b0;
                ref_held = 0;
                ref_run = 0;
            end
        end else begin
            // New period: held after release, or reset after a run of end codes
            if (slot == 0) begin
                ref_ovl = 1'b0;
                if (ref_held < HOLD_PERIODS) begin
                    ref_zero = 1'b1;
                    ref_held++;
                    ref_run = 0;
                    held_periods++;
                end else if (ref_run >= OVERLOAD_RUN) begin
                    ref_zero = 1'b1;
                    ref_ovl = 1'b1;
                    ref_run = 0;
                    overload_periods++;
                end else begin
                    ref_zero = 1'b0;
                end
            end
            if (zi1 != (ref_zero && slot <= 1)) fail($sformatf("zi1 in slot %0d", slot));
            if (zi2 != (ref_zero && slot >= 9)) fail($sformatf("zi2 in slot %0d", slot));
            if (ovl != ref_ovl) fail($sformatf("ovl in slot %0d", slot));

            if (ph_rst != (slot == 0 || slot == 8)) fail($sformatf("ph_rst in slot %0d", slot));
            if (ph_trk != (slot <= 1)) fail($sformatf("ph_trk in slot %0d", slot));
            if (ph_i2 != (slot >= 1 && slot <= 7)) fail($sformatf("ph_i2 in slot %0d", slot));
            if (ph_add != (slot >= 2 && slot <= 3)) fail($sformatf("ph_add in slot %0d", slot));
            if (ph_ca2 != (slot >= 4 && slot <= 7)) fail($sformatf("ph_ca2 in slot %0d", slot));
            if (ph_i1 != (slot >= 9)) fail($sformatf("ph_i1 in slot %0d", slot));
            if (dac_o != (slot >= 9 || (slot == 0 && loaded))) fail($sformatf("dac_o in slot %0d", slot));
            if ((slot >= 9 || slot <= 3) && cmp_clk) fail($sformatf("cmp_clk in slot %0d", slot));
            if ((slot >= 12 || slot <= 3) && {up, dn} != '0) fail($sformatf("up/dn in slot %0d", slot));
            if (slot >= 1 && slot <= 8 && dac != '0) fail($sformatf("dac in slot %0d", slot));
            if (slot == 0 && loaded) begin
                for (int u = 0; u < UNITS; u++)
                    if (dac[u] != held_units[u]) fail("dac changed before slot 1");
            end

            // Start a conversion with a new adder value
            if (slot == 1) begin
                target = $unsigned($random(seed)) % 16;
                if (force_code >= 0) target = force_code;
                adder = target + 0.5;
                hold_pattern++;
                if (hold_pattern % 17 == 5)       allowed = 0;
                else if (hold_pattern % 17 == 11) allowed = 1 + $unsigned($random(seed)) % 3;
                else                              allowed = 4;
                if (force_code >= 0)              allowed = 4;
                decision_delay = 0.35 + 0.05 * ($unsigned($random(seed)) % 5);
                period_started = 1'b1;
            end
            if (slot == 3) decisions = 0;

            // Check the result of the period
            if (slot == 12 && period_started) begin
                expected_code = filled_code(target, allowed);
                if (decisions != allowed)
                    fail($sformatf("%0d decisions taken, %0d allowed", decisions, allowed));
                if (code != expected_code)
                    fail($sformatf("code %0d, expected %0d (adder %0.1f, %0d bits)", code, expected_code, adder, allowed));
                if (cut != (allowed < 4)) fail("cut flag");
                for (int u = 0; u < UNITS; u++) begin
                    held_units[u] = unit_selected(u, pointer, expected_code);
                    if (dac[u] != held_units[u]) fail($sformatf("unit %0d select, pointer %0d", u, pointer));
                end
                pointer = (pointer + expected_code) % UNITS;
                if (expected_code == 0 || expected_code == 15) ref_run++;
                else                                           ref_run = 0;
                loaded = 1'b1;
                checked_periods++;
                if (allowed < 4) cut_periods++;
            end
        end
    end

    // Wait for a number of periods
    task automatic run_periods(input int count);
        repeat (16 * count) @(posedge clk);
    endtask

    // Wait for the middle of a slot, before the period's result is taken
    task automatic wait_slot(input int number);
        do @(negedge clk); while (!(running && slot == number));
    endtask

    initial begin
        clk = 1'b0;
        clock_enable = 1'b1;
        rst_n = 1'b0;
        pd = 1'b0;
        cmp_p = 1'b0;
        cmp_n = 1'b0;
        cmp_rdy = 1'b0;

        $display("tb_logic: reset");
        #1;
        reset_seen = 1'b1;
        repeat (4) @(posedge clk);
        #0.2 rst_n = 1'b1;

        $display("tb_logic: %0d periods of conversions", PERIODS);
        run_periods(PERIODS);

        $display("tb_logic: power-down with the clock running");
        wait_slot(2);
        pd = 1'b1;
        #0.001;
        if (!pd_a) fail("pd_a did not rise at once");
        if (!pd_an) fail("pd_an did not rise at once");
        #0.01;
        if ({ph_rst, ph_trk, ph_i2, ph_add, ph_ca2, ph_i1, cmp_clk, dac_o, dac} != '0)
            fail("outputs not low at once in power-down");
        repeat (5) @(posedge clk);
        #0.2 pd = 1'b0;
        run_periods(20);

        $display("tb_logic: power-down with the clock stopped");
        wait_slot(2);
        clock_enable = 1'b0;
        #5 pd = 1'b1;
        #0.001;
        if (!pd_a) fail("pd_a did not rise with the clock stopped");
        if (!pd_an) fail("pd_an did not rise with the clock stopped");
        if ({ph_rst, ph_trk, ph_i2, ph_add, ph_ca2, ph_i1, cmp_clk, dac_o, dac} != '0)
            fail("outputs not low in power-down with the clock stopped");
        #20 clock_enable = 1'b1;
        repeat (8) @(posedge clk);
        #0.2 pd = 1'b0;
        repeat (2) @(posedge clk);
        #0.1;
        if (pd_a) fail("pd_a still high two edges after release");
        if (pd_an) fail("pd_an still high two edges after release");
        if (ph_rst || ph_trk) fail("period started before the third edge");
        @(posedge clk);
        #0.1;
        if (!(ph_rst && ph_trk)) fail("period did not start at slot 0 on the third edge");
        run_periods(20);

        $display("tb_logic: overload, code 15 for 20 periods, then code 0 for 20");
        wait_slot(2);
        force_code = 15;
        run_periods(20);
        force_code = 0;
        run_periods(20);
        force_code = -1;
        run_periods(20);

        $display("tb_logic: reset in operation");
        wait_slot(2);
        rst_n = 1'b0;
        #0.001;
        if (!pd_a) fail("pd_a did not follow rst_n");
        if (pd_an) fail("a logic reset powered the analog blocks down");
        pointer = 0;
        repeat (3) @(posedge clk);
        #0.2 rst_n = 1'b1;
        run_periods(20);

        $display("checked_periods = %0d", checked_periods);
        $display("cut_periods = %0d", cut_periods);
        $display("held_periods = %0d", held_periods);
        $display("overload_periods = %0d", overload_periods);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
