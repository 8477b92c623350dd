`timescale 1ns / 1ps

module flerm_sar_tb;

    localparam real LSB_MV = 2.1;

    logic       clk = 1'b0;
    logic       en = 1'b1;
    logic       rdy = 1'b1;
    logic       cmp;
    logic [5:0] code;
    logic       busy;
    logic       done;

    real offset_mv;
    integer failures = 0;
    integer unknowns = 0;

    flerm_sar dut (.clk(clk), .en(en), .rdy(rdy), .cmp(cmp), .code(code), .busy(busy), .done(done));

    always #50 clk = ~clk;

    // analog side: TIA output with the trim applied, half-LSB shift while busy
    function automatic real residual_mv(input real offset, input logic [5:0] trial, input logic half);
        residual_mv = offset - (2.0 * trial - 63.0) * LSB_MV / 2.0 + (half ? LSB_MV / 2.0 : 0.0);
    endfunction

    always @(negedge clk) cmp <= residual_mv(offset_mv, code, busy) > 0.0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %0t: %s", $time, what);
        end
    endtask

    task automatic count_unknowns(input string where);
        if (^{code, busy, done} === 1'bx) begin
            unknowns++;
            $display("UNKNOWN %0t: %s code=%b busy=%b done=%b", $time, where, code, busy, done);
        end
    endtask

    task automatic start();
        en = 1'b0;
        @(posedge clk);
        #10 en = 1'b1;
        rdy = 1'b1;
    endtask

    task automatic calibrate(input real offset, output logic [5:0] result, output integer edges);
        offset_mv = offset;
        start();
        edges = 0;
        while (!done && edges < 20) begin
            @(posedge clk);
            #1 edges++;
        end
        result = code;
    endtask

    logic [5:0] result;
    integer     edges;
    real        left;
    integer     k;

    initial begin
        offset_mv = 0.0;
        cmp = 1'b0;

        // reset: outputs known from the first moment EN falls
        #5 en = 1'b0;
        #1 count_unknowns("EN low at start");
        repeat (3) @(posedge clk);
        #1 count_unknowns("EN low, clocked");
        check(code == 6'b100000 && !busy && !done, "resting code 100000 while EN is low");

        // timing: the resting code is the first trial, HALF at the third edge after arming, done at the ninth
        offset_mv = 10.0;
        start();
        #1 check(!busy && code == 6'b100000, "armed: resting code");
        @(posedge clk); #1 check(!busy && code == 6'b100000, "edge 0: still idle");
        @(posedge clk); #1 check(!busy && code == 6'b100000, "edge 1: still idle");
        @(posedge clk); #1 check(busy && code == 6'b100000, "edge 2: first trial unchanged, HALF");
        repeat (5) @(posedge clk);
        #1 check(busy && !done, "edge 7: still searching");
        @(posedge clk); #1 check(done && !busy, "edge 8: done, HALF low");
        repeat (4) @(posedge clk);
        #1 check(done && !busy, "done held while EN stays high");

        // every code: the residual after trim is within half an LSB
        for (k = 0; k < 64; k++) begin
            calibrate((2.0 * k - 63.0) * LSB_MV / 2.0 + 0.37 * LSB_MV, result, edges);
            left = residual_mv(offset_mv, result, 1'b0);
            check(left <= LSB_MV / 2.0 + 1e-6 && left >= -LSB_MV / 2.0 - 1e-6,
                  $sformatf("offset %0.2f mV left %0.2f mV at code %0d", offset_mv, left, result));
            check(edges == 9, $sformatf("calibration took %0d edges", edges));
        end

        // rounding in both directions around one code
        calibrate(20.0 * LSB_MV / 2.0 + 0.3 * LSB_MV, result, edges);
        check(result == calibrate_expect(20.0 * LSB_MV / 2.0 + 0.3 * LSB_MV), "rounds down");
        calibrate(20.0 * LSB_MV / 2.0 + 0.7 * LSB_MV, result, edges);
        check(result == calibrate_expect(20.0 * LSB_MV / 2.0 + 0.7 * LSB_MV), "rounds up");

        // end codes
        calibrate(90.0, result, edges);
        check(result == 6'd63, "large positive offset gives code 63");
        calibrate(-90.0, result, edges);
        check(result == 6'd0, "large negative offset gives code 0");

        // RDY late: nothing starts until RDY, then the full sequence
        offset_mv = -5.0;
        en = 1'b0;
        rdy = 1'b0;
        @(posedge clk);
        #10 en = 1'b1;
        repeat (6) @(posedge clk);
        #1 check(!busy && !done && code == 6'b100000, "no search while RDY is low");
        rdy = 1'b1;
        repeat (9) @(posedge clk);
        #1 check(done, "search completes after RDY");

        // RDY falling mid-search resets at once
        start();
        repeat (5) @(posedge clk);
        #1 rdy = 1'b0;
        #1 check(!busy && !done && code == 6'b100000, "RDY low resets the search");
        count_unknowns("after RDY drop");

        // EN cycled after done restarts
        start();
        repeat (9) @(posedge clk);
        #1 check(done, "first calibration done");
        en = 1'b0;
        #1 check(!done && code == 6'b100000, "EN low clears DONE and rests the code");
        start();
        repeat (9) @(posedge clk);
        #1 check(done, "second calibration done");

        $display("failures = %0d", failures);
        $display("unknown_after_reset = %0d", unknowns);
        $finish;
    end

    function automatic logic [5:0] calibrate_expect(input real offset);
        real best;
        integer c;
        calibrate_expect = 0;
        best = 1e9;
        for (c = 0; c < 64; c++) begin
            if ((residual_mv(offset, c[5:0], 1'b0) < 0 ? -residual_mv(offset, c[5:0], 1'b0)
                 : residual_mv(offset, c[5:0], 1'b0)) < best) begin
                best = residual_mv(offset, c[5:0], 1'b0);
                if (best < 0) best = -best;
                calibrate_expect = c[5:0];
            end
        end
    endfunction

endmodule
