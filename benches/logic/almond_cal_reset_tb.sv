// Icarus reset test of almond_cal: every input starts unknown, and no output may stay unknown once reset is asserted

`timescale 1ns / 1ps

module almond_cal_reset_tb;

    localparam int Period = 100;
    localparam int Outputs = 7;
    localparam int SearchCycles = 40;
    localparam real Target = 12.3;
    localparam logic [4:0] Expected = 5'd12;

    // Left unassigned, so that they start as X and the first assertion of rst_n is an edge.
    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic       cmp_clk;
    logic [4:0] trim;
    logic       done;

    almond_cal dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .cmp_clk(cmp_clk),
        .trim   (trim),
        .done   (done)
    );

    // latched comparator against code + 1/2 once done is high
    logic run_clock = 1'b0;
    logic model = 1'b0;

    always #(Period / 2) if (run_clock) clk = ~clk;

    always @(posedge cmp_clk) model <= #5 ($itor(trim) + (done ? 0.5 : 0.0)) > Target;

    always @(model) if (run_clock) cmp = model;

    int checks = 0;
    int failures = 0;
    logic [Outputs-1:0] unknown_mask = '0;

    // Bit by bit, since $isunknown on a concatenation returned 1 for known values in this Icarus.
    function automatic logic [Outputs-1:0] unknown_outputs();
        logic [Outputs-1:0] mask;
        for (int index = 0; index < 5; index++)
            mask[index] = trim[index] !== 1'b0 && trim[index] !== 1'b1;
        mask[5] = cmp_clk !== 1'b0 && cmp_clk !== 1'b1;
        mask[6] = done !== 1'b0 && done !== 1'b1;
        return mask;
    endfunction

    task automatic check(input bit passed, input string name);
        checks = checks + 1;
        if (!passed) begin
            failures = failures + 1;
            $display("failed: %s at %0d ns, trim %b cmp_clk %b done %b", name, $time, trim, cmp_clk, done);
        end
    endtask

    task automatic check_in_reset(input string name);
        logic [Outputs-1:0] mask;
        mask = unknown_outputs();
        unknown_mask |= mask;
        check(mask == '0, {name, ", known"});
        check(trim === 5'b10000 && cmp_clk === 1'b0 && done === 1'b0, {name, ", reset value"});
    endtask

    initial begin
        #(2 * Period);
        rst_n = 1'b0;
        #1;
        check_in_reset("reset with clk and cmp unknown");

        // clock and comparator start while reset is held
        #(Period);
        clk = 1'b0;
        cmp = 1'b0;
        run_clock = 1'b1;
        repeat (3) @(posedge clk);
        #(Period / 4);
        check_in_reset("reset with the clock running");

        #(Period / 2);
        rst_n = 1'b1;
        for (int cycle = 1; cycle <= SearchCycles; cycle++) begin
            @(negedge clk);
            check(unknown_outputs() == '0, $sformatf("known in cycle %0d after release", cycle));
        end
        check(done === 1'b1 && trim === Expected, "search result");

        $display("summary checks %0d failures %0d unknowns %0d", checks, failures, $countones(unknown_mask));
        $finish;
    end

endmodule
