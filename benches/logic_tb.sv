`timescale 1ns / 1fs

module logic_tb;

    localparam int PERIODS = 32;
    localparam logic [5:0] NOMINAL = 6'd32;

    // seven counts of at most PERIODS + 2 reference periods each, and two for the synchronisers
    localparam int SEARCH_LIMIT = 7 * (PERIODS + 2) + 2;
    localparam int TIMEOUT = 2 * SEARCH_LIMIT;
    localparam int HOLD = PERIODS + 8;

    // 32.768 kHz exactly: the two halves are whole femtoseconds and add up to 30517.578125 ns
    localparam real REFERENCE_HIGH = 15258.789062;
    localparam real REFERENCE_LOW = 15258.789063;

    real    table_hz [0:1][0:63];
    int     active = 0;
    bit     sequences = 1'b0;
    logic   clk = 1'b0;
    logic   reference = 1'b0;
    logic   reset;
    logic   start = 1'b0;
    logic   [5:0] trim;
    logic   done;

    int     failures = 0;
    int     reset_unknowns = 0;
    int     reference_cycles = 0;
    int     longest = 0;
    int     changes = 0;
    bit     watching = 1'b0;
    bit     unknown_seen = 1'b0;
    bit     counting_changes = 1'b0;

    bosrin_trim dut (
        .clk(clk),
        .reference(reference),
        .reset(reset),
        .start(start),
        .trim(trim),
        .done(done)
    );

    // frequency tables
    // +second=FILE adds the directed sequences, which run on that table
    task automatic load(input string path, input int which);
        int handle;
        real frequency;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "cannot open %0s", path);
        for (int code = 0; code < 64; code++) begin
            if ($fscanf(handle, "%f", frequency) != 1) $fatal(1, "%0s ends before code %0d", path, code);
            table_hz[which][code] = frequency;
        end
        $fclose(handle);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("table=%s", path)) $fatal(1, "no +table=FILE");
        load(path, 0);
        if ($value$plusargs("second=%s", path)) begin
            load(path, 1);
            sequences = 1'b1;
        end
    end

    // clock under test at the frequency of the code driven now
    // an unknown code runs the nominal code's frequency and is counted by the checks
    function automatic real half_period_ns();
        if ($isunknown(trim)) return 0.5e9 / table_hz[active][NOMINAL];
        return 0.5e9 / table_hz[active][trim];
    endfunction

    always begin
        #(half_period_ns());
        clk = ~clk;
    end

    always begin
        #(REFERENCE_LOW) reference = 1'b1;
        reference_cycles++;
        #(REFERENCE_HIGH) reference = 1'b0;
    end

    // outputs known outside reset
    // each vector is tested alone because Icarus 13 can call a concatenation of known vectors unknown
    always @(trim, done)
        if (watching && !unknown_seen && ($isunknown(trim) || $isunknown(done))) begin
            unknown_seen = 1'b1;
            failures++;
            $display("failure: output unknown outside reset at %0t (trim %b, done %b)", $realtime, trim, done);
        end

    always @(trim, done)
        if (counting_changes) changes++;

    task automatic report();
        $display("search_cycles = %0d", longest);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    endtask

    task automatic check_reset(input string moment);
        #0.001;
        for (int i = 0; i < 6; i++)
            if ($isunknown(trim[i])) reset_unknowns++;
        if ($isunknown(done)) reset_unknowns++;
        if ($isunknown(trim) || $isunknown(done))
            $display("unknown: output %0s (trim %b, done %b)", moment, trim, done);
        else if (trim !== NOMINAL || done !== 1'b0) begin
            failures++;
            $display("failure: trim %0d, done %b %0s, not %0d and 0", trim, done, moment, NOMINAL);
        end
    endtask

    task automatic wait_reference(input int cycles);
        repeat (cycles) @(posedge reference);
    endtask

    task automatic pulse_start();
        start = 1'b1;
        #4000 start = 1'b0;
    endtask

    // done within TIMEOUT reference cycles of begun, in time, and then held
    // the run ends here when done never comes, because no later sequence could start
    task automatic finish_search(input string moment, input int begun, output logic [5:0] found);
        int taken;
        while (done !== 1'b1 && reference_cycles - begun < TIMEOUT) @(posedge reference or posedge done);
        if (done !== 1'b1) begin
            failures++;
            $display("failure: the search %0s gave no done within %0d reference cycles", moment, TIMEOUT);
            report();
        end
        taken = reference_cycles - begun;
        if (taken > longest) longest = taken;
        if (taken > SEARCH_LIMIT) begin
            failures++;
            $display("failure: the search %0s took %0d reference cycles, more than %0d", moment, taken, SEARCH_LIMIT);
        end

        found = trim;
        wait_reference(4);
        if (trim !== found || done !== 1'b1) begin
            failures++;
            $display("failure: trim %b and done %b after the search %0s, not %b and 1", trim, done, moment, found);
        end
    endtask

    // no output moves for the given reference cycles
    task automatic check_still(input int cycles, input string moment);
        changes = 0;
        counting_changes = 1'b1;
        wait_reference(cycles);
        counting_changes = 1'b0;
        if (changes != 0) begin
            failures++;
            $display("failure: the outputs changed %0s (%0d changes, trim %0d, done %b at the end)",
                     moment, changes, trim, done);
        end
    endtask

    initial begin
        int begun;
        logic [5:0] found;

        // reset at power-on, before any clock edge
        reset = 1'b1;
        check_reset("at power-on reset");
        #2307.3 reset = 1'b0;
        watching = 1'b1;

        // a search cut short by reset
        wait_reference(3);
        #511.7 pulse_start();
        wait_reference(80);
        #7.3;
        watching = 1'b0;
        reset = 1'b1;
        check_reset("under reset during a search");
        #1733.9 reset = 1'b0;
        watching = 1'b1;

        // the whole search, with a second start while busy that must be ignored
        wait_reference(2);
        #1003.1;
        begun = reference_cycles;
        fork
            pulse_start();
            begin
                wait_reference(120);
                if (done !== 1'b1) pulse_start();
            end
        join_none
        finish_search("after a start", begun, found);
        $display("code = %0d", found);
        if (!sequences) report();

        // restart after done on the second table
        active = 1;
        wait_reference(2);
        #611.3;
        begun = reference_cycles;
        pulse_start();
        if (done !== 1'b0) begin
            failures++;
            $display("failure: done still high 4 us into a start after done");
        end
        finish_search("restarted after done", begun, found);
        $display("restart_code = %0d", found);

        // reset after done, then start held high across the release and after done
        #911.9;
        watching = 1'b0;
        reset = 1'b1;
        check_reset("under reset after done");
        #1500.7 start = 1'b1;
        #1203.3 reset = 1'b0;
        watching = 1'b1;
        begun = reference_cycles;
        finish_search("with start high from the reset release", begun, found);
        $display("held_code = %0d", found);
        check_still(HOLD, "while start stayed high after done");
        start = 1'b0;

        // reset during the final count
        wait_reference(2);
        #1411.1;
        begun = reference_cycles;
        pulse_start();
        while ((dut.rounding !== 1'b1 || done !== 1'b0) && reference_cycles - begun < TIMEOUT)
            @(posedge reference or posedge dut.rounding);
        if (dut.rounding !== 1'b1 || done !== 1'b0) begin
            failures++;
            $display("failure: no final count within %0d reference cycles of a start (done %b)", TIMEOUT, done);
            report();
        end
        wait_reference(PERIODS / 2);
        #123.4;
        if (done !== 1'b0) begin
            failures++;
            $display("failure: done already high %0d reference cycles into the final count", PERIODS / 2);
        end
        watching = 1'b0;
        reset = 1'b1;
        check_reset("under reset during the final count");
        #1733.9 reset = 1'b0;
        watching = 1'b1;
        check_still(HOLD, "after a reset during the final count");

        // a start pulse of one clk period
        @(negedge clk) start = 1'b1;
        begun = reference_cycles;
        @(negedge clk) start = 1'b0;
        finish_search("after a start pulse of one clk period", begun, found);
        $display("pulse_code = %0d", found);

        report();
    end

endmodule
