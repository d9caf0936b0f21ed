// Self-checking Verilator bench of almond_cal against a latched comparator and the trim DAC

`timescale 1ns / 1ps

module almond_cal_tb;

    localparam int Bits = 5;
    localparam int SyncCycles = 2;
    localparam int CyclesPerBit = 6;
    localparam int DoneCycle = SyncCycles + Bits * CyclesPerBit;
    localparam int LatestDone = 33;
    localparam int HoldCycles = 24;
    localparam int ResetCycles = 3;
    localparam int Period = 100;
    localparam int ComparatorDelay = 5;
    localparam real Step = 0.1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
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

    always #(Period / 2) clk = ~clk;

    // DAC and comparator
    // The swing carries the half unit only once done is high, as in almond_vtoi, and the
    // comparator holds the decision it took on the rising strobe, as the NOR latch does.
    real  target = 0.0;
    logic decision = 1'b0;

    function automatic real swing(input logic [4:0] code, input logic half);
        return real'(code) + (half ? 0.5 : 0.0);
    endfunction

    always @(posedge cmp_clk) decision <= #(ComparatorDelay) swing(trim, done) > target;

    // After done the comparator input is replaced by a pseudo-random sequence, because the
    // code must hold whatever the comparator says.
    logic       scramble = 1'b0;
    logic [7:0] noise = 8'b0101_1010;

    always @(negedge clk) noise <= {noise[6:0], noise[7] ^ noise[5] ^ noise[4] ^ noise[3]};

    assign cmp = scramble ? noise[0] : decision;

    int strobes = 0;

    always @(posedge cmp_clk) strobes = strobes + 1;

    // check bookkeeping
    int searches = 0;
    int checks = 0;
    int failures = 0;

    task automatic check(input bit passed, input string name, input real goal, input string detail);
        checks = checks + 1;
        if (!passed) begin
            failures = failures + 1;
            $display("failed: %s, target %0.2f, %s", name, goal, detail);
        end
    endtask

    function automatic logic [4:0] nearest_code(input real goal);
        if (goal < 0.0) return 5'd0;
        if (goal >= 32.0) return 5'd31;
        return 5'(int'($floor(goal)));
    endfunction

    function automatic int bit_index(input int edge_count);
        if (edge_count < SyncCycles + CyclesPerBit) return 0;
        return (edge_count - SyncCycles) / CyclesPerBit;
    endfunction

    // trial code of a bit: the bits above it as decided, the bit itself set, the rest clear
    function automatic logic [4:0] trial_code(input logic [4:0] final_code, input int index);
        logic [4:0] decided;
        decided = 5'b11111 << (Bits - index);
        return (final_code & decided) | (5'b10000 >> index);
    endfunction

    function automatic bit strobe_due(input int edge_count);
        return edge_count >= SyncCycles && edge_count < DoneCycle
            && (edge_count - SyncCycles) % CyclesPerBit == CyclesPerBit - 1;
    endfunction

    // One search: reset at reset_delay after a clock edge, release at release_delay after
    // another, then one sample just after each edge and one just before the next. A search
    // with stop_after > 0 is cut off there and left running for the next reset.
    task automatic search(input real goal, input int stop_after, input int reset_delay, input int release_delay);
        logic [4:0] expected;
        logic [4:0] final_code;
        int         done_edge;
        int         last_edge;
        bit         reset_ok;
        bit         trials_ok;
        bit         strobes_ok;
        bit         hold_ok;
        string      trial_detail;
        string      strobe_detail;

        expected = nearest_code(goal);
        final_code = 5'b0;
        done_edge = 0;
        last_edge = stop_after > 0 ? stop_after : LatestDone + HoldCycles;
        reset_ok = 1'b1;
        trials_ok = 1'b1;
        strobes_ok = 1'b1;
        hold_ok = 1'b1;
        trial_detail = "";
        strobe_detail = "";

        // reset
        @(posedge clk);
        #(reset_delay);
        rst_n = 1'b0;
        #1;
        scramble = 1'b0;
        target = goal;
        reset_ok &= trim == 5'b10000 && !done && !cmp_clk;
        repeat (ResetCycles) @(posedge clk);
        #(release_delay);
        reset_ok &= trim == 5'b10000 && !done && !cmp_clk;
        rst_n = 1'b1;
        strobes = 0;
        check(reset_ok, "reset state", goal, $sformatf("trim %b done %b cmp_clk %b", trim, done, cmp_clk));

        // search and hold
        for (int edge_count = 1; edge_count <= last_edge; edge_count++) begin
            @(posedge clk);
            for (int sample = 0; sample < 2; sample++) begin
                #(sample == 0 ? 1 : Period - 2);
                if (done_edge == 0 && done) begin
                    done_edge = edge_count;
                    final_code = trim;
                    scramble = 1'b1;
                end
                if (done_edge == 0) begin
                    if (trials_ok && trim != trial_code(expected, bit_index(edge_count))) begin
                        trial_detail = $sformatf("trim %b after edge %0d", trim, edge_count);
                        trials_ok = 1'b0;
                    end
                    if (strobes_ok && cmp_clk != strobe_due(edge_count)) begin
                        strobe_detail = $sformatf("cmp_clk %b after edge %0d", cmp_clk, edge_count);
                        strobes_ok = 1'b0;
                    end
                end else begin
                    if (trim != final_code || !done)
                        hold_ok = 1'b0;
                    if (strobes_ok && cmp_clk) begin
                        strobe_detail = $sformatf("cmp_clk 1 after done, edge %0d", edge_count);
                        strobes_ok = 1'b0;
                    end
                end
            end
        end

        searches = searches + 1;
        check(trials_ok, "trial codes", goal, trial_detail);
        if (stop_after > 0) begin
            check(strobes_ok, "strobe cycles", goal, strobe_detail);
        end else begin
            check(strobes_ok && strobes == Bits, "strobe cycles", goal,
                  $sformatf("%0d strobes, %s", strobes, strobe_detail));
            check(done_edge >= DoneCycle && done_edge <= LatestDone, "done cycle", goal,
                  $sformatf("done at edge %0d", done_edge));
            check(done_edge != 0 && final_code == expected, "final code", goal,
                  $sformatf("code %0d, nearest %0d", final_code, expected));
            check(done_edge != 0 && hold_ok, "code held after done", goal, $sformatf("trim %b done %b", trim, done));
        end
    endtask

    // Targets are in units of the final swing: the middle of every code, and a tenth of an
    // LSB either side of every boundary, including those below code 0 and above code 31.
    real targets[$];

    initial begin
        for (int code = 0; code < 32; code++)
            targets.push_back(code + 0.5);
        for (int boundary = 0; boundary <= 32; boundary++) begin
            targets.push_back(boundary - Step);
            targets.push_back(boundary + Step);
        end

        // Each target first runs a search toward the mirrored target, which a reset cuts off
        // after 1 to 30 edges, and then its own search from the new release.
        foreach (targets[index]) begin
            search(31.0 - targets[index], 1 + (index * 7) % 30, 5 + (index * 53) % 90, 10 + (index * 37) % 80);
            search(targets[index], 0, 5 + (index * 29) % 90, 10 + (index * 41) % 80);
        end

        $display("summary searches %0d checks %0d failures %0d", searches, checks, failures);
        $finish;
    end

endmodule
