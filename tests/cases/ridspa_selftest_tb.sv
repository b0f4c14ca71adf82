// ============================================================================
// ridspa_selftest_tb.sv   self-checking testbench of the sequencer
// ============================================================================

`timescale 1ns / 10ps

module ridspa_selftest_tb;

    localparam real PERIOD = 10.0;

    logic EN, TEST, CLK, RST_N, FLAG;
    logic PA_ON, DET_ON, STROBE, DONE, PASS;

    int failures;
    int reset_unknowns;
    int gated_edges;
    int strobes;
    int fault;

    ridspa_selftest dut (.*);

    // ------------------------------------------------------------------------
    // Clock and comparator model
    // ------------------------------------------------------------------------

    initial CLK = 1'b0;
    always #(PERIOD / 2) CLK = ~CLK;

    always @(posedge dut.gated_clock) gated_edges++;
    always @(posedge STROBE) strobes++;

    // FLAG follows the PA state seen at the strobe, 1 ns later
    always @(posedge STROBE) begin
        #1;
        case (fault)
            1:       FLAG = 1'b1;
            2:       FLAG = 1'b0;
            default: FLAG = PA_ON;
        endcase
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(input string what, input logic actual, input logic expected);
        if (actual !== expected) begin
            failures++;
            $display("FAIL %t: %s is %b, expected %b", $time, what, actual, expected);
        end
    endtask

    task automatic count_unknowns(input string when);
        logic [4:0] outputs;
        outputs = {PA_ON, DET_ON, STROBE, DONE, PASS};
        for (int i = 0; i < 5; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                reset_unknowns++;
                $display("FAIL %t: output %0d unknown %s", $time, 4 - i, when);
            end
    endtask

    // One self-test from the TEST edge, with every edge timed against the clock.
    task automatic run_test(input int fault_kind, input logic expected_pass);
        realtime t_on, t_strobe, t_off;
        fault = fault_kind;
        FLAG  = 1'b0;
        @(negedge CLK);
        #2 TEST = 1'b1;

        @(posedge DET_ON);
        t_on = $realtime;
        #0.1 check("PA_ON with DET_ON", PA_ON, 1'b1);

        @(posedge STROBE);
        t_strobe = $realtime;
        if (t_strobe - t_on != 2 * PERIOD) begin
            failures++;
            $display("FAIL: first strobe %0.1f ns after PA_ON", t_strobe - t_on);
        end

        @(negedge PA_ON);
        t_off = $realtime;
        check("STROBE after first sample", STROBE, 1'b0);
        if (t_off - t_strobe != PERIOD) begin
            failures++;
            $display("FAIL: first strobe %0.1f ns wide", t_off - t_strobe);
        end

        @(posedge STROBE);
        if ($realtime - t_off != 2 * PERIOD) begin
            failures++;
            $display("FAIL: second strobe %0.1f ns after PA_ON fell", $realtime - t_off);
        end
        check("DET_ON at second strobe", DET_ON, 1'b1);

        @(posedge DONE);
        #1;
        check("PASS", PASS, expected_pass);
        check("DET_ON after DONE", DET_ON, 1'b0);
        check("STROBE after DONE", STROBE, 1'b0);

        // TEST held high must not start a second test
        strobes = 0;
        repeat (10) @(posedge CLK);
        check("no strobe while TEST held", strobes == 0, 1'b1);
        TEST = 1'b0;
        repeat (3) @(posedge CLK);
        check("DONE held after TEST falls", DONE, 1'b1);
        check("PASS held after TEST falls", PASS, expected_pass);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 1, " ns", 10);
        failures       = 0;
        reset_unknowns = 0;
        fault          = 0;
        EN    = 1'b0;
        TEST  = 1'b0;
        FLAG  = 1'b0;
        RST_N = 1'b0;

        // reset
        #1 count_unknowns("during reset");
        #24 RST_N = 1'b1;
        #1 count_unknowns("after reset");
        check("PA_ON after reset", PA_ON, 1'b0);
        check("DONE after reset", DONE, 1'b0);

        // mission mode
        gated_edges = 0;
        repeat (3) begin
            #13 EN = 1'b1;
            #0.1 check("PA_ON follows EN high", PA_ON, 1'b1);
            #17 EN = 1'b0;
            #0.1 check("PA_ON follows EN low", PA_ON, 1'b0);
        end
        check("DET_ON in mission mode", DET_ON, 1'b0);
        check("STROBE in mission mode", STROBE, 1'b0);
        if (gated_edges != 0) begin
            failures++;
            $display("FAIL: %0d gated clock edges in mission mode", gated_edges);
        end

        // good part, then stuck-high and stuck-low flags
        run_test(0, 1'b1);
        run_test(1, 1'b0);
        run_test(2, 1'b0);

        // EN ignored during a test
        EN = 1'b1;
        run_test(0, 1'b1);
        check("PA_ON back on EN after test", PA_ON, 1'b1);
        EN = 1'b0;

        // no clock once idle again
        gated_edges = 0;
        repeat (20) @(posedge CLK);
        if (gated_edges != 0) begin
            failures++;
            $display("FAIL: %0d gated clock edges after the test", gated_edges);
        end

        // reset in the middle of a test
        @(negedge CLK);
        TEST = 1'b1;
        repeat (3) @(posedge CLK);
        #3 RST_N = 1'b0;
        TEST = 1'b0;
        #1 count_unknowns("after reset during a test");
        check("PA_ON after reset during a test", PA_ON, 1'b0);
        check("DET_ON after reset during a test", DET_ON, 1'b0);
        #10 RST_N = 1'b1;

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    initial begin
        #5000;
        $display("FAIL: timeout");
        $display("failures = %0d", failures + 1);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
