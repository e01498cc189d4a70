`timescale 1ns / 1fs

module logic_tb;

    localparam int PERIODS = 32;
    localparam logic [5:0] NOMINAL = 6'd32;

    // seven counts of at most PERIODS + 2 reference periods each, and two for the synchronisers
    localparam int SEARCH_LIMIT = 7 * (PERIODS + 2) + 2;
    localparam int TIMEOUT = 2 * SEARCH_LIMIT;

    // 32.768 kHz exactly: the two halves are whole femtoseconds and add up to 30517.578125 ns
    localparam real REFERENCE_HIGH = 15258.789062;
    localparam real REFERENCE_LOW = 15258.789063;

    real    table_hz [0:63];
    logic   clk = 1'b0;
    logic   reference = 1'b0;
    logic   reset;
    logic   start = 1'b0;
    logic   [5:0] trim;
    logic   done;

    int     failures = 0;
    int     reset_unknowns = 0;
    int     reference_cycles = 0;
    bit     watching = 1'b0;
    bit     unknown_seen = 1'b0;

    bosrin_trim dut (
        .clk(clk),
        .reference(reference),
        .reset(reset),
        .start(start),
        .trim(trim),
        .done(done)
    );

    // frequency table
    initial begin
        string path;
        int handle;
        if (!$value$plusargs("table=%s", path)) $fatal(1, "no +table=FILE");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "cannot open %0s", path);
        for (int code = 0; code < 64; code++)
            if ($fscanf(handle, "%f", table_hz[code]) != 1) $fatal(1, "%0s ends before code %0d", path, code);
        $fclose(handle);
    end

    // clock under test at the frequency of the code driven now
    // an unknown code runs the nominal code's frequency and is counted by the checks
    function automatic real half_period_ns();
        if ($isunknown(trim)) return 0.5e9 / table_hz[NOMINAL];
        return 0.5e9 / table_hz[trim];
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
    always @(trim, done)
        if (watching && !unknown_seen && $isunknown({trim, done})) begin
            unknown_seen = 1'b1;
            failures++;
            $display("failure: output unknown outside reset at %0t (trim %b, done %b)", $realtime, trim, done);
        end

    task automatic check_reset(input string moment);
        #0.001;
        for (int i = 0; i < 6; i++)
            if ($isunknown(trim[i])) reset_unknowns++;
        if ($isunknown(done)) reset_unknowns++;
        if ($isunknown({trim, done}))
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

    initial begin
        int begun;
        int taken;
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
        while (done !== 1'b1 && reference_cycles - begun < TIMEOUT) @(posedge reference or posedge done);
        if (done !== 1'b1) begin
            failures++;
            $display("failure: no done after %0d reference cycles", TIMEOUT);
            $display("failures = %0d", failures);
            $display("reset_unknowns = %0d", reset_unknowns);
            $finish;
        end
        taken = reference_cycles - begun;
        if (taken > SEARCH_LIMIT) begin
            failures++;
            $display("failure: the search took %0d reference cycles, more than %0d", taken, SEARCH_LIMIT);
        end

        // result holds
        found = trim;
        wait_reference(4);
        if (trim !== found || done !== 1'b1) begin
            failures++;
            $display("failure: trim %b and done %b after the search, not %b and 1", trim, done, found);
        end

        $display("code = %0d", found);
        $display("search_cycles = %0d", taken);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
