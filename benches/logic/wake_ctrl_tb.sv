// Self-checking testbench of wake_ctrl on its own
`timescale 1ns / 1ps

module wake_ctrl_tb;

    localparam real PERIOD = 31.25;
    localparam int  WAKE_CYCLES = 24;
    localparam real SLACK = 0.01;

    logic       clk = 1'b0;
    logic       clock_running = 1'b1;
    logic       rst_n;
    logic       supply_good = 1'b1;
    logic       en = 1'b0;
    logic [3:0] trim = 4'd0;
    logic       filter_en;
    logic [3:0] filter_trim;
    logic       ready;

    wake_ctrl dut (
        .clk(clk), .rst_n(rst_n), .supply_good(supply_good), .en(en), .trim(trim),
        .filter_en(filter_en), .filter_trim(filter_trim), .ready(ready)
    );

    // clock, stoppable in either level
    always begin
        #(PERIOD / 2);
        if (clock_running) clk = ~clk;
    end

    int  failures = 0;
    int  checks = 0;
    bit  watching = 1'b0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // edge records
    real en_rise_time, en_fall_time;
    real enable_rise_time = -1.0, enable_fall_time = -1.0;
    real ready_rise_time = -1.0;
    real trim_change_time = -1.0;
    real reset_time = -1.0;
    int  enable_rises = 0, enable_falls = 0, ready_rises = 0, trim_changes = 0, gated_edges = 0;
    logic enable_before = 1'b0;

    always @(posedge en) en_rise_time = $realtime;
    always @(negedge en) en_fall_time = $realtime;
    always @(negedge rst_n) reset_time = $realtime;
    always @(negedge supply_good) reset_time = $realtime;
    always @(posedge dut.gated_clk) gated_edges++;
    always @(posedge ready) begin
        ready_rises++;
        ready_rise_time = $realtime;
    end

    // filter_en just before each change
    always @(filter_en) enable_before <= #(SLACK) filter_en;

    // filter_en never pulses shorter than a clock period unless reset cuts it
    always @(posedge filter_en) begin
        if (watching && enable_fall_time >= 0.0 && reset_time < enable_fall_time)
            check($realtime - enable_fall_time > PERIOD - SLACK, "filter_en low for less than one period");
        enable_rises++;
        enable_rise_time = $realtime;
    end

    always @(negedge filter_en) begin
        if (watching && enable_rise_time >= 0.0 && reset_time < $realtime - SLACK)
            check($realtime - enable_rise_time > PERIOD - SLACK, "filter_en high for less than one period");
        enable_falls++;
        enable_fall_time = $realtime;
    end

    // the trim code moves only while the filter is held
    // The latches open as filter_en falls, so a held-back code may move in that same instant.
    always @(filter_trim) begin
        trim_changes++;
        trim_change_time = $realtime;
        if (watching && reset_time != $realtime)
            check(enable_before === 1'b0 || enable_fall_time == $realtime,
                  "filter_trim changed while filter_en was high");
    end

    // outputs away from reset while the reset is held
    bit held_in_reset = 1'b0;
    int outputs_in_reset = 0;
    always #1 if (held_in_reset && {filter_en, filter_trim, ready} !== 6'b0) outputs_in_reset++;

    // filter_en and ready while supply_good is held low
    bit supply_held = 1'b0;
    int outputs_without_supply = 0;
    always #1 if (supply_held && {filter_en, ready} !== 2'b0) outputs_without_supply++;

    // steady checks every 5 ns
    always #5 if (watching) begin
        check(^{filter_en, filter_trim, ready} !== 1'bx, "unknown output");
        check(!(ready && !filter_en), "ready high without filter_en");
    end

    // steps
    task automatic wait_periods(input real count);
        #(count * PERIOD);
    endtask

    task automatic expect_wake(input string label);
        int rises = enable_rises;
        real start = $realtime;
        wait_periods(3.5);
        check(enable_rises == rises + 1, {label, ": filter_en did not rise once"});
        check(enable_rise_time - start >= 2.0 * PERIOD - SLACK, {label, ": filter_en rose sooner than two synchroniser edges"});
        check(enable_rise_time - start <= 3.0 * PERIOD + SLACK, {label, ": filter_en rose later than three periods"});
    endtask

    task automatic expect_sleep(input string label);
        int falls = enable_falls;
        real start = $realtime;
        wait_periods(3.5);
        check(enable_falls == falls + 1, {label, ": filter_en did not fall once"});
        check(enable_fall_time - start >= 2.0 * PERIOD - SLACK, {label, ": filter_en fell sooner than two synchroniser edges"});
        check(enable_fall_time - start <= 3.0 * PERIOD + SLACK, {label, ": filter_en fell later than three periods"});
        check(ready === 1'b0, {label, ": ready still high after sleep"});
    endtask

    task automatic expect_clock_stopped(input string label);
        int edges;
        wait_periods(2);
        edges = gated_edges;
        wait_periods(20);
        check(gated_edges == edges, {label, ": the gated clock still runs in power-down"});
    endtask

    // after a release of reset or supply_good with en high: filter_en 4 to 5 periods later, then
    // ready WAKE_CYCLES periods after it
    task automatic expect_restart(input string label);
        int rises = enable_rises;
        int readies = ready_rises;
        real start = $realtime;
        wait_periods(5.5);
        check(enable_rises == rises + 1, {label, ": filter_en did not rise once"});
        check(enable_rise_time - start >= 4.0 * PERIOD - SLACK && enable_rise_time - start <= 5.0 * PERIOD + SLACK,
              {label, ": filter_en not 4 to 5 periods after the release"});
        check(ready_rises == readies, {label, ": ready rose with filter_en"});
        wait_periods(WAKE_CYCLES + 1);
        check(ready_rises == readies + 1 && ready_rise_time - enable_rise_time > WAKE_CYCLES * PERIOD - SLACK
              && ready_rise_time - enable_rise_time < WAKE_CYCLES * PERIOD + SLACK,
              {label, ": ready not WAKE_CYCLES periods after filter_en"});
    endtask

    // supply_good falling: filter_en and ready low at once, and the trim latches open
    task automatic expect_supply_cut(input string label);
        #1;
        check(filter_en === 1'b0 && ready === 1'b0, {label, ": filter_en or ready not low at once"});
        check(filter_trim === trim, {label, ": filter_trim does not follow trim"});
    endtask

    task automatic phase_to(input real offset);
        // offset in ns after the next rising edge of clk
        @(posedge clk);
        #(offset);
    endtask

    int  rises, falls, readies, edges;
    int  pulses_taken = 0, gaps_taken = 0;
    real phase, width;

    initial begin
        rst_n = 1'b1;
        supply_good = 1'b0;
        #1 rst_n = 1'b0;
        trim = 4'd5;

        // reset with the clock stopped
        clock_running = 1'b0;
        #20;
        check(^{filter_en, filter_trim, ready} !== 1'bx, "reset without clock: unknown output");
        check(filter_en === 1'b0 && ready === 1'b0 && filter_trim === 4'd0, "reset without clock: outputs not at reset value");
        clock_running = 1'b1;
        wait_periods(4);
        #7 rst_n = 1'b1;
        watching = 1'b1;
        wait_periods(6);
        check(filter_en === 1'b0, "after reset: filter_en high with en low");
        expect_clock_stopped("after reset, supply_good low");

        // power-on: reset released, en high and the clock running, supply_good still low
        en = 1'b1;
        supply_held = 1'b1;
        edges = gated_edges;
        wait_periods(40);
        supply_held = 1'b0;
        check(outputs_without_supply == 0, "power-on with supply_good low: filter_en or ready rose");
        check(gated_edges == edges, "power-on with supply_good low: the gated clock runs");
        trim = 4'd6;
        #1;
        check(filter_trim === 4'd6, "power-on with supply_good low: trim latches not open");
        phase_to(9.0);
        supply_good = 1'b1;
        expect_restart("supply_good rising at power-on");
        en = 1'b0;
        expect_sleep("after the power-on");
        expect_clock_stopped("after the power-on");

        // normal wake and sleep, at several phases of en against the clock
        for (int step = 0; step < 8; step++) begin
            phase = 1.0 + step * PERIOD / 8.0;
            trim = 4'(3 + step);
            phase_to(phase);
            en = 1'b1;
            expect_wake($sformatf("wake at phase %0.2f ns", phase));
            check(filter_trim === 4'(3 + step), "wake: trim code not taken before the filter runs");
            readies = ready_rises;
            wait_periods(WAKE_CYCLES + 2);
            check(ready_rises == readies + 1, "wake: ready did not rise once");
            check(ready_rise_time - enable_rise_time > WAKE_CYCLES * PERIOD - SLACK
                  && ready_rise_time - enable_rise_time < WAKE_CYCLES * PERIOD + SLACK,
                  "wake: ready not WAKE_CYCLES periods after filter_en");
            wait_periods(10);
            phase_to(PERIOD - phase);
            en = 1'b0;
            expect_sleep($sformatf("sleep at phase %0.2f ns", PERIOD - phase));
            expect_clock_stopped("sleep");
        end

        // trim change while active waits for the sleep
        trim = 4'd9;
        phase_to(3.0);
        en = 1'b1;
        expect_wake("trim case");
        trim = 4'd2;
        wait_periods(WAKE_CYCLES + 10);
        check(filter_trim === 4'd9, "trim changed while the filter ran");
        en = 1'b0;
        expect_sleep("trim case");
        wait_periods(1);
        check(filter_trim === 4'd2, "trim code not taken after sleep");
        check(trim_change_time == enable_fall_time, "trim case: new code not taken as filter_en fell");
        expect_clock_stopped("trim case");

        // trim change while asleep passes at once, with the clock gated
        trim = 4'd14;
        #1;
        check(filter_trim === 4'd14, "trim while asleep: code not taken at once");
        wait_periods(3);
        en = 1'b1;
        expect_wake("trim while asleep");
        check(filter_trim === 4'd14, "trim while asleep: code lost on wake");
        wait_periods(WAKE_CYCLES + 2);
        en = 1'b0;
        expect_sleep("trim while asleep");
        expect_clock_stopped("trim while asleep");

        // en pulses shorter than one period: ignored, or one period of filter_en with no ready
        for (int step = 0; step < 24; step++) begin
            width = 2.0 + (step % 3) * 12.0;
            phase = (step / 3) * PERIOD / 8.0 + 0.3;
            rises = enable_rises;
            readies = ready_rises;
            phase_to(phase);
            en = 1'b1;
            #(width);
            en = 1'b0;
            wait_periods(6);
            check(enable_rises - rises <= 1, "short pulse: filter_en rose more than once");
            pulses_taken += enable_rises - rises;
            if (enable_rises - rises == 1)
                check(enable_fall_time - enable_rise_time > PERIOD - SLACK
                      && enable_fall_time - enable_rise_time < PERIOD + SLACK,
                      "short pulse: filter_en not high for exactly one period");
            check(ready_rises == readies, "short pulse: ready rose");
            check(filter_en === 1'b0, "short pulse: filter_en left high");
            expect_clock_stopped("short pulse");
        end

        // en gaps shorter than one period while ready: kept, or one period of sleep and a new count
        en = 1'b1;
        expect_wake("gap case");
        wait_periods(WAKE_CYCLES + 2);
        for (int step = 0; step < 24; step++) begin
            width = 2.0 + (step % 3) * 12.0;
            phase = (step / 3) * PERIOD / 8.0 + 0.3;
            falls = enable_falls;
            readies = ready_rises;
            phase_to(phase);
            en = 1'b0;
            #(width);
            en = 1'b1;
            wait_periods(6);
            check(enable_falls - falls <= 1, "short gap: filter_en fell more than once");
            gaps_taken += enable_falls - falls;
            check(filter_en === 1'b1, "short gap: filter_en left low");
            if (enable_falls - falls == 1) begin
                check(enable_rise_time - enable_fall_time > PERIOD - SLACK
                      && enable_rise_time - enable_fall_time < PERIOD + SLACK,
                      "short gap: filter_en not low for exactly one period");
                check(ready === 1'b0, "short gap: ready kept through a sleep");
                wait_periods(WAKE_CYCLES);
                check(ready_rises == readies + 1 && ready_rise_time - enable_rise_time > WAKE_CYCLES * PERIOD - SLACK
                      && ready_rise_time - enable_rise_time < WAKE_CYCLES * PERIOD + SLACK,
                      "short gap: ready not WAKE_CYCLES periods after the new filter_en");
            end else begin
                check(ready === 1'b1, "short gap: ready dropped with filter_en kept");
                wait_periods(WAKE_CYCLES);
            end
            check(ready === 1'b1, "short gap: not ready again");
        end
        en = 1'b0;
        expect_sleep("gap case");
        expect_clock_stopped("gap case");

        // en falling during a wake: back to sleep, ready never rises
        for (int step = 1; step < WAKE_CYCLES; step += 4) begin
            readies = ready_rises;
            phase_to(5.0);
            en = 1'b1;
            expect_wake("abort");
            trim = 4'(step);
            wait_periods(step);
            en = 1'b0;
            expect_sleep($sformatf("en falling %0d periods into a wake", step));
            wait_periods(WAKE_CYCLES);
            check(ready_rises == readies, "abort: ready rose after en fell");
            expect_clock_stopped("abort");
        end

        // reset while active clears every output at once, and the filter wakes again after it
        en = 1'b1;
        expect_wake("reset case");
        wait_periods(WAKE_CYCLES + 2);
        phase_to(11.0);
        rst_n = 1'b0;
        #1;
        check(filter_en === 1'b0 && ready === 1'b0 && filter_trim === 4'd0, "reset while active: outputs not cleared at once");
        wait_periods(3);
        check(filter_en === 1'b0 && ready === 1'b0, "reset while active: outputs moved during reset");
        trim = 4'd6;
        rst_n = 1'b1;
        wait_periods(6);
        check(filter_en === 1'b1 && filter_trim === 4'd6, "after reset with en high: no wake");
        wait_periods(WAKE_CYCLES + 2);
        check(ready === 1'b1, "after reset with en high: no ready");

        // reset with the clock stopped while active
        clock_running = 1'b0;
        #50 rst_n = 1'b0;
        #1;
        check(filter_en === 1'b0 && ready === 1'b0 && filter_trim === 4'd0, "reset with the clock stopped: outputs not cleared");
        #100 rst_n = 1'b1;
        en = 1'b0;
        #100 clock_running = 1'b1;
        wait_periods(6);
        check(filter_en === 1'b0, "reset with the clock stopped: filter_en after restart");
        expect_clock_stopped("reset with the clock stopped");

        // reset held with the clock running, en low and then high, pins moving: every output low
        // and the gated clock held high
        for (int level = 0; level < 2; level++) begin
            en = 1'(level);
            wait_periods(4);
            phase_to(7.0 + 9.0 * level);
            rst_n = 1'b0;
            #1;
            check(filter_en === 1'b0 && ready === 1'b0 && filter_trim === 4'd0, "reset held: outputs not cleared at once");
            wait_periods(2);
            edges = gated_edges;
            held_in_reset = 1'b1;
            for (int step = 0; step < 12; step++) begin
                #(2.3 * PERIOD) en = ~en;
                trim = 4'(step);
            end
            en = 1'(level);
            wait_periods(4);
            held_in_reset = 1'b0;
            check(gated_edges == edges, "reset held: the gated clock runs");
            check(dut.gated_clk === 1'b1, "reset held: the gated clock is not held high");
            check(outputs_in_reset == 0, "reset held: an output left its reset value");
            trim = 4'd9;
            phase_to(20.0);
            rst_n = 1'b1;
            wait_periods(6);
            check(filter_en === 1'(level) && filter_trim === 4'd9, "released from a held reset: filter_en does not follow en");
            if (level == 1) begin
                wait_periods(WAKE_CYCLES + 2);
                check(ready === 1'b1, "released from a held reset with en high: no ready");
                en = 1'b0;
                expect_sleep("after a held reset");
            end
            expect_clock_stopped("after a held reset");
        end

        // clock stopping while active: outputs hold, and the controller follows en when it restarts
        trim = 4'd4;
        en = 1'b1;
        expect_wake("clock stop");
        wait_periods(WAKE_CYCLES + 2);
        for (int level = 0; level < 2; level++) begin
            wait (clk === 1'(level));
            #3 clock_running = 1'b0;
            rises = enable_rises;
            falls = enable_falls;
            edges = trim_changes;
            #200 en = 1'b0;
            trim = 4'(10 + level);
            #2000;
            check(enable_falls == falls && filter_en === 1'b1 && ready === 1'b1 && trim_changes == edges,
                  "clock stopped while active: an output moved");
            clock_running = 1'b1;
            expect_sleep("clock restarted");
            wait_periods(1);
            check(filter_trim === 4'(10 + level), "clock restarted: trim code not taken after sleep");

            // and stopped while asleep, with en rising before it restarts
            wait (clk === 1'(level));
            #3 clock_running = 1'b0;
            #200 en = 1'b1;
            #2000;
            check(enable_rises == rises && filter_en === 1'b0, "clock stopped while asleep: filter_en moved");
            clock_running = 1'b1;
            expect_wake("clock restarted while asleep");
            wait_periods(WAKE_CYCLES + 2);
            check(ready === 1'b1, "clock restarted while asleep: no ready");
        end
        en = 1'b0;
        expect_sleep("clock restarted");
        expect_clock_stopped("clock restarted");

        // supply_good falling during a wake, at several points of the count, and while ready
        for (int step = 0; step < WAKE_CYCLES + 8; step += 6) begin
            trim = 4'(step % 16);
            phase_to(4.0);
            en = 1'b1;
            expect_wake($sformatf("supply dip %0d periods into a wake", step));
            wait_periods(step);
            phase_to(5.0 + 4.0 * (step / 6));
            supply_good = 1'b0;
            expect_supply_cut($sformatf("supply dip %0d periods into a wake", step));
            supply_held = 1'b1;
            edges = gated_edges;
            trim = 4'(15 - step % 16);
            wait_periods(10);
            supply_held = 1'b0;
            check(outputs_without_supply == 0, "supply dip: filter_en or ready rose while supply_good was low");
            check(gated_edges == edges, "supply dip: the gated clock runs while supply_good is low");
            check(filter_trim === 4'(15 - step % 16), "supply dip: trim latches not open");
            phase_to(13.0);
            supply_good = 1'b1;
            expect_restart($sformatf("supply back after a dip %0d periods into a wake", step));
            en = 1'b0;
            expect_sleep("after a supply dip");
            expect_clock_stopped("after a supply dip");
        end

        // supply_good pulses shorter than one period while ready: the same as a long dip
        en = 1'b1;
        expect_wake("short supply pulses");
        wait_periods(WAKE_CYCLES + 2);
        for (int step = 0; step < 24; step++) begin
            width = 3.0 + (step % 3) * 12.0;
            phase = (step / 3) * PERIOD / 8.0 + 0.3;
            phase_to(phase);
            supply_good = 1'b0;
            expect_supply_cut("short supply pulse");
            #(width - 1.0);
            supply_good = 1'b1;
            expect_restart($sformatf("short supply pulse of %0.1f ns at %0.2f ns", width, phase));
        end
        en = 1'b0;
        expect_sleep("short supply pulses");
        expect_clock_stopped("short supply pulses");

        // supply_good low during a sleep: no output moves, and the clock stays stopped after it
        rises = enable_rises;
        readies = ready_rises;
        trim = 4'd3;
        phase_to(20.0);
        supply_good = 1'b0;
        expect_supply_cut("supply low asleep");
        wait_periods(8);
        phase_to(3.0);
        supply_good = 1'b1;
        wait_periods(6);
        check(enable_rises == rises && ready_rises == readies, "supply low asleep: filter_en or ready rose");
        expect_clock_stopped("supply low asleep");
        en = 1'b1;
        expect_wake("after a supply low asleep");
        wait_periods(WAKE_CYCLES + 2);
        check(ready === 1'b1, "after a supply low asleep: no ready");

        // supply_good low with reset held: outputs stay at their reset values
        phase_to(6.0);
        rst_n = 1'b0;
        #1;
        held_in_reset = 1'b1;
        edges = gated_edges;
        wait_periods(3);
        supply_good = 1'b0;
        wait_periods(5);
        supply_good = 1'b1;
        wait_periods(5);
        held_in_reset = 1'b0;
        check(outputs_in_reset == 0, "supply low with reset held: an output left its reset value");
        check(gated_edges == edges, "supply low with reset held: the gated clock runs");
        trim = 4'd8;
        phase_to(14.0);
        rst_n = 1'b1;
        expect_restart("released from reset after a supply low");

        // supply_good low with the clock stopped: outputs low at once, wake once both are back
        wait (clk === 1'b1);
        #3 clock_running = 1'b0;
        #100 supply_good = 1'b0;
        expect_supply_cut("supply low with the clock stopped");
        #500 supply_good = 1'b1;
        #1000;
        check(filter_en === 1'b0 && ready === 1'b0, "supply low with the clock stopped: outputs rose without a clock");
        clock_running = 1'b1;
        expect_restart("clock restarted after a supply low");
        en = 1'b0;
        expect_sleep("end");
        expect_clock_stopped("end");

        $display("short en pulses taken as one period: %0d of 24", pulses_taken);
        $display("short en gaps taken as one period: %0d of 24", gaps_taken);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
