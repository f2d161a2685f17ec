// Self-checking testbench of the bandgap controller at both ends of the clock range.
`timescale 1ns / 1ps

module bandgap_ctrl_tb;

    localparam READY_EDGE = 78;  // COUNT + 2 synchroniser edges
    localparam REQUEST_DELAY = 10.0;  // ns after a rising edge, as in the cosim bench

    reg        clk = 1'b0;
    reg        rst_n = 1'b1;
    reg        en_req = 1'b0;
    reg  [3:0] trim_in = 4'b1000;
    wire       en;
    wire       ready;
    wire [3:0] trim;

    real period = 1000.0;
    real request_time;
    real edge_time;
    integer n;
    integer en_cycles;

    bandgap_ctrl dut (
        .CLK(clk), .RST_N(rst_n), .EN_REQ(en_req), .TRIM_IN(trim_in),
        .EN(en), .READY(ready), .TRIM(trim)
    );

    always #(period / 2.0) clk = ~clk;

    // CHECKS
    task expect_outputs(input integer edge_number, input expected_en, input expected_ready);
        if (en !== expected_en || ready !== expected_ready)
            $fatal(1, "edge %0d at %0.1f ns (period %0.1f ns): EN %b READY %b, expected %b %b",
                   edge_number, $realtime, period, en, ready, expected_en, expected_ready);
    endtask

    task expect_trim(input [3:0] expected, input [8*40-1:0] what);
        if (trim !== expected)
            $fatal(1, "%0s: TRIM %b, expected %b at %0.1f ns", what, trim, expected, $realtime);
    endtask

    // One rising edge, then 1 ns for the outputs to settle.
    task step;
        begin
            @(posedge clk);
            edge_time = $realtime;
            #1;
        end
    endtask

    task restart;
        begin
            en_req = 1'b0;
            rst_n = 1'b0;
            #1;
            if (en !== 1'b0 || ready !== 1'b0 || trim !== 4'd0)
                $fatal(1, "reset: EN %b READY %b TRIM %b, expected all low", en, ready, trim);
            repeat (3) step;
            rst_n = 1'b1;
            repeat (3) step;
        end
    endtask

    // EN_REQ rises REQUEST_DELAY after a rising edge, so the next edge is the first that samples it.
    task raise_request;
        begin
            @(posedge clk);
            #(REQUEST_DELAY);
            en_req = 1'b1;
            request_time = $realtime;
        end
    endtask

    // A request of 0.6 periods that rises the given fraction of a period after an edge.
    task short_pulse(input real phase);
        begin
            restart;
            @(posedge clk);
            #(phase * period);
            en_req = 1'b1;
            #(0.6 * period);
            en_req = 1'b0;
        end
    endtask

    // Neither output rises for the given number of edges.
    task expect_quiet(input integer edges);
        for (n = 1; n <= edges; n = n + 1) begin
            step;
            expect_outputs(n, 1'b0, 1'b0);
        end
    endtask

    // The request rises, and reset falls 10 ns after the given number of edges.
    task reset_after(input integer edges);
        begin
            restart;
            raise_request;
            repeat (edges) step;
            #(REQUEST_DELAY);
            rst_n = 1'b0;
            #1;
            expect_outputs(edges, 1'b0, 1'b0);
            expect_trim(4'd0, "reset in mid-count");
        end
    endtask

    // READY AT THE 78TH EDGE
    task ready_count(input real clock_period);
        begin
            period = clock_period;
            restart;
            raise_request;
            for (n = 1; n <= READY_EDGE + 12; n = n + 1) begin
                step;
                expect_outputs(n, n >= 2, n >= READY_EDGE);
                if (n == READY_EDGE && (edge_time - request_time - (READY_EDGE * period - REQUEST_DELAY) > 0.001
                                        || edge_time - request_time - (READY_EDGE * period - REQUEST_DELAY) < -0.001))
                    $fatal(1, "READY %0.3f ns after EN_REQ at period %0.1f ns, expected %0.3f ns",
                           edge_time - request_time, period, READY_EDGE * period - REQUEST_DELAY);
            end

            // EN and READY fall together, two edges after the request falls
            #(REQUEST_DELAY);
            en_req = 1'b0;
            step;
            expect_outputs(READY_EDGE + 13, 1'b1, 1'b1);
            step;
            expect_outputs(READY_EDGE + 14, 1'b0, 1'b0);
            repeat (3) begin
                step;
                expect_outputs(READY_EDGE + 15, 1'b0, 1'b0);
            end
        end
    endtask

    initial begin
        // CLOCK RANGE ENDS
        ready_count(800.0);   // 1.25 MHz
        ready_count(1250.0);  // 0.8 MHz
        period = 1000.0;

        // REQUEST FALLS IN MID-COUNT
        restart;
        raise_request;
        for (n = 1; n <= 40; n = n + 1) begin
            step;
            expect_outputs(n, n >= 2, 1'b0);
        end
        #(REQUEST_DELAY);
        en_req = 1'b0;
        for (n = 41; n <= READY_EDGE + 20; n = n + 1) begin
            step;
            expect_outputs(n, n == 41, 1'b0);
        end

        // PULSE SHORTER THAN A PERIOD ACROSS ONE EDGE
        short_pulse(0.7);
        en_cycles = 0;
        for (n = 2; n <= READY_EDGE + 20; n = n + 1) begin
            step;
            if (ready !== 1'b0)
                $fatal(1, "short pulse: READY rose at edge %0d", n);
            if (en === 1'b1)
                en_cycles = en_cycles + 1;
        end
        if (en_cycles > 1)
            $fatal(1, "short pulse: EN high for %0d cycles, expected at most one", en_cycles);

        // PULSE SHORTER THAN A PERIOD BETWEEN TWO EDGES
        short_pulse(0.2);
        expect_quiet(READY_EDGE + 20);

        // RESET IN MID-COUNT, REQUEST GONE WHEN IT ENDS
        reset_after(50);
        en_req = 1'b0;
        repeat (2) step;
        rst_n = 1'b1;
        expect_quiet(READY_EDGE + 20);

        // REQUEST HELD THROUGH A RESET
        // The count starts again from the first edge after the reset that samples the request.
        reset_after(30);
        step;
        #(REQUEST_DELAY - 1);
        rst_n = 1'b1;
        request_time = $realtime;
        for (n = 1; n <= READY_EDGE + 5; n = n + 1) begin
            step;
            expect_outputs(n, n >= 2, n >= READY_EDGE);
        end

        // TRIM REGISTER
        // It follows TRIM_IN while EN is low and keeps the value of the edge where EN rises.
        restart;
        trim_in = 4'b0101;
        step;
        expect_trim(4'b0101, "disabled, first code");
        trim_in = 4'b1010;
        step;
        expect_trim(4'b1010, "disabled, second code");
        raise_request;
        step;
        step;
        expect_outputs(2, 1'b1, 1'b0);
        expect_trim(4'b1010, "code at EN rising");
        trim_in = 4'b0011;
        for (n = 3; n <= READY_EDGE + 5; n = n + 1) begin
            step;
            expect_trim(4'b1010, "enabled, TRIM_IN changed");
        end
        #(REQUEST_DELAY);
        en_req = 1'b0;
        step;
        expect_trim(4'b1010, "request sampled low, EN still high");
        step;
        expect_outputs(0, 1'b0, 1'b0);
        expect_trim(4'b1010, "edge where EN falls");
        step;
        expect_trim(4'b0011, "disabled again");

        $display("bandgap_ctrl_tb: every check passed");
        $finish;
    end

endmodule
