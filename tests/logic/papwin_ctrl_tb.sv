// ==============================================================================
// papwin_ctrl_tb.sv  --  self-checking bench of the control logic
// ==============================================================================
`timescale 1ns/1ps

module papwin_ctrl_tb;

    localparam real PERIOD_NS = 125.0;
    localparam int  RELEASE_CLOCKS = 96;

    logic clk = 1'b0;
    logic en;
    logic bit_in;
    logic drvp, drvn, dem, trig, rst, bias_en;
    logic bit_clk;

    int failures = 0;
    int unknown_outputs = 0;

    papwin_ctrl dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // Reference model
    int  clocks = -1;              // rising edges since the drive started
    bit  expect_select = 1'b0;
    bit  started = 1'b0;

    function automatic bit in_range(int value, int low, int high);
        return value >= low && value < high;
    endfunction

    task automatic fail(string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0t ns, clock %0d: %s", $time, clocks, what);
    endtask

    task automatic check_known(string when);
        if ((^{drvp, drvn, dem, trig, rst, bias_en, bit_clk}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 5) $display("UNKNOWN at %0t ns (%s): %b", $time, when, {drvp, drvn, dem, trig, rst, bias_en, bit_clk});
        end
    endtask

    task automatic check_off(string when);
        check_known(when);
        if ({drvp, drvn, dem, trig, bias_en, bit_clk} !== 6'b0 || rst !== 1'b1)
            fail($sformatf("%s: outputs %b, expected all low and rst high", when, {drvp, drvn, dem, trig, rst, bias_en, bit_clk}));
    endtask

    // Check one step, just before the next rising edge
    task automatic check_step();
        int  phase = clocks % 16;
        bit  released = clocks >= RELEASE_CLOCKS;
        bit  want_dem = expect_select ? in_range(phase, 5, 13) : in_range(phase, 3, 11);
        check_known("running");
        if (drvp !== (phase < 8))                 fail($sformatf("drvp %b at phase %0d", drvp, phase));
        if (drvn !== (phase >= 8))                fail($sformatf("drvn %b at phase %0d", drvn, phase));
        if (rst !== !released)                    fail($sformatf("rst %b, released %b", rst, released));
        if (trig !== (released && in_range(phase, 6, 14)))
            fail($sformatf("trig %b at phase %0d", trig, phase));
        if (dem !== want_dem)                     fail($sformatf("dem %b at phase %0d, select %b", dem, phase, expect_select));
        if (bias_en !== 1'b1)                     fail("bias_en low while running");
        if (bit_clk !== (released && phase >= 8)) fail($sformatf("bit_clk %b at phase %0d", bit_clk, phase));
    endtask

    // dem and bit_clk edges, counted for the glitch check
    int dem_edges = 0;
    int bit_clk_rises = 0;
    always @(dem) if (started) dem_edges++;
    always @(posedge bit_clk) bit_clk_rises++;

    always @(posedge clk) begin
        if (started) begin
            clocks <= clocks + 1;
        end
    end

    // The bit is taken at the 180-degree edge: phase 7 ends there
    always @(posedge clk) begin
        if (started && clocks >= RELEASE_CLOCKS - 1 && (clocks + 1) % 16 == 8 && clocks + 1 >= RELEASE_CLOCKS)
            expect_select <= bit_in;
    end

    // Bit pattern, changed away from the sampling edge
    bit pattern [0:11] = '{1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0};

    initial begin
        en = 1'b0;
        bit_in = 1'b0;

        // Reset test: defined from power-up, before any clock edge
        #1;
        check_off("power-up");
        repeat (3) @(negedge clk);
        check_off("enable low");

        // Enable, drive start
        @(negedge clk);
        en = 1'b1;
        check_known("enable edge");
        repeat (2) begin
            @(negedge clk);
            check_known("synchroniser");
            if (drvp !== 1'b0 || drvn !== 1'b0) fail("drive before the synchroniser settled");
        end
        @(posedge clk);
        #1;
        if (drvp !== 1'b1) fail("drive did not start on the third edge after enable");
        if (bias_en !== 1'b1) fail("bias_en not high at drive start");
        started = 1'b1;
        clocks = 0;

        // Six periods of reset, then twelve of conversion
        for (int period = 0; period < 18; period++) begin
            for (int step = 0; step < 16; step++) begin
                @(negedge clk);
                check_step();
                if (step == 2 && period >= 6) bit_in = pattern[period - 6];
            end
        end

        // Glitch check: two dem edges a period after the first
        if (dem_edges != 2 * 18)
            fail($sformatf("dem made %0d edges in 18 periods, expected %0d", dem_edges, 2 * 18));
        if (bit_clk_rises != 12)
            fail($sformatf("bit_clk rose %0d times in 12 periods after the release", bit_clk_rises));

        // Enable dropped mid-period clears at once
        @(negedge clk);
        #20;
        en = 1'b0;
        #1;
        check_off("enable dropped");
        repeat (4) @(negedge clk);
        check_off("enable held low");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
