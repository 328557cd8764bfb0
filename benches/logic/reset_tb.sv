// -----------------------------------------------------------------------------
// reset_tb.sv  unknown controller outputs after reset, Icarus
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    localparam int HOLD_PERIODS = 5;
    localparam int CONVERSIONS  = 4;

    // The longest calibration with fine high, then a VIN33 frame for each
    // conversion and two to spare
    localparam int CAL_PERIODS  = 4 * (4096 + 28 * 300 + 19 * 1200);
    localparam int PERIOD_LIMIT = CAL_PERIODS + (CONVERSIONS + 2) * 1420;

    logic       clk, rst_n, cal, hv, fine, comp;
    logic       sel_in, sel_lo, sel_hi, sel_hv, rst_x, rst_ramp, ped, kick;
    logic [6:0] trim;
    logic [2:0] ftrim;
    logic [9:0] code;
    logic       code_hv, valid, cal_done, cal_fail, over, under;

    pyramp_ctrl dut (.*);

    // -------------------------------------------------------------------------
    // Comparator
    // -------------------------------------------------------------------------
    // Trip times are set for code 72 and scaled by 262 / (190 + trim + ftrim / 8)
    // at other codes. VREF and V015 are 1023 periods apart at code 72, so the
    // calibration ends there.
    real trip_ns;

    always @(negedge rst_x)
        if (rst_n === 1'b1)
            trip_ns = (sel_in ? 6000.0 : sel_hv ? 8000.0 : sel_hi ? 10730.0 : 500.0) * 262.0 /
                      (190.0 + trim + ftrim / 8.0);

    always @(negedge rst_ramp)
        if (rst_n === 1'b1) begin
            fork : ramp
                #(trip_ns) comp = 1'b1;
                @(posedge rst_ramp);
            join_any
            disable ramp;
        end

    always @(posedge rst_ramp)
        if (rst_n === 1'b1) #50 comp = 1'b0;

    // -------------------------------------------------------------------------
    // Unknown outputs on every clock edge after release
    // -------------------------------------------------------------------------
    logic released;
    int   unknown_outputs;
    int   edges;

    function automatic int unknown_ports();
        int count = 0;
        count += $isunknown(sel_in)   + $isunknown(sel_lo)   + $isunknown(sel_hi);
        count += $isunknown(sel_hv)   + $isunknown(rst_x)    + $isunknown(rst_ramp);
        count += $isunknown(ped)      + $isunknown(kick);
        count += $isunknown(trim)     + $isunknown(ftrim)    + $isunknown(code);
        count += $isunknown(code_hv)  + $isunknown(valid)    + $isunknown(cal_done);
        count += $isunknown(cal_fail) + $isunknown(over)     + $isunknown(under);
        return count;
    endfunction

    always @(clk)
        if (released) begin
            edges           += 1;
            unknown_outputs += unknown_ports();
        end

    // -------------------------------------------------------------------------
    // KICK in reset and in conversion
    // -------------------------------------------------------------------------
    int kick_checks;
    int kick_failures;

    task automatic check_kick(input logic expected, input string where);
        kick_checks += 1;
        if (kick !== expected) begin
            kick_failures += 1;
            $display("reset test: kick %b %s, expected %b", kick, where, expected);
        end
    endtask

    always @(kick)
        if (rst_n === 1'b0) check_kick(1'b1, "changed while rst_n is low");

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        released        = 1'b0;
        unknown_outputs = 0;
        edges           = 0;
        kick_checks     = 0;
        kick_failures   = 0;

        // Reset with every other input unknown
        rst_n = 1'b0;
        clk   = 1'bx;
        cal   = 1'bx;
        hv    = 1'bx;
        fine  = 1'bx;
        comp  = 1'bx;
        #(10 * HOLD_PERIODS);
        check_kick(1'b1, "in reset with every other input unknown");

        // Known inputs, then release between clock edges. The fine search
        // runs, and hv alternates the conversions between VIN and VIN33.
        clk  = 1'b0;
        cal  = 1'b0;
        hv   = 1'b0;
        fine = 1'b1;
        comp = 1'b0;
        fork
            forever #5 clk = !clk;
        join_none
        #23 rst_n = 1'b1;
        released = 1'b1;

        // Hold, a whole calibration and a few conversions
        fork : run
            begin
                @(posedge cal_done);
                repeat (CONVERSIONS) begin
                    @(posedge rst_x);
                    @(negedge rst_x);
                    hv = !hv;
                    @(posedge valid);
                    check_kick(1'b0, "at a conversion's valid");
                end
                disable run;
            end
            begin
                #(10.0 * PERIOD_LIMIT);
                $display("reset test: no calibration and %0d conversions within %0d periods",
                         CONVERSIONS, PERIOD_LIMIT);
                $fatal(1);
            end
        join

        @(posedge clk);
        $display("reset test: %0d clock edges checked, trim %0d, ftrim %0d, cal_fail %0d, last code %0d, code_hv %0d",
                 edges, trim, ftrim, cal_fail, code, code_hv);

        // Reset again with the clock running
        #3 rst_n = 1'b0;
        #1 check_kick(1'b1, "1 ns after rst_n falls in conversion");
        #(10 * HOLD_PERIODS) check_kick(1'b1, "at the end of a reset with the clock running");
        rst_n = 1'b1;
        @(posedge clk);
        $display("reset test: %0d kick checks, %0d failed", kick_checks, kick_failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
