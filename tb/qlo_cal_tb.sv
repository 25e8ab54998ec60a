// Self-checking testbench of qlo_cal, in closed loop with the behavioural ring.
`timescale 1fs/1fs

module qlo_cal_tb;

    localparam longint CLK_HALF_FS = 16_666_667;
    localparam longint CLK_PERIOD_FS = 2 * CLK_HALF_FS;
    localparam longint NS = 1_000_000;
    localparam longint SETTLE_FS = 200 * NS;
    localparam int WINDOW_CYCLES = 128;
    localparam int SYNC_STAGES = 2;
    localparam int ABORT_CYCLES = 4;          // short gap: idle low to inj_en high
    localparam int BAND = 3 + 1;              // hold band plus one count of quantisation
    localparam int SAR_TIMEOUT_CYCLES = 3000;
    localparam longint WATCHDOG_FS = 100_000_000 * NS;
    localparam int MAX_MESSAGES = 30;
    localparam int SEED = 11;

    // CASE TABLE
    string  case_name;
    real    case_f0_mhz;
    real    case_step_mhz;
    real    case_drift_mhz;
    int     case_gaps;
    real    case_gap_ns;
    int     case_band;
    int     case_sar_low;
    int     case_sar_high;

    `include "cal_tb_cases.svh"

    // DUT AND RING
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       idle = 1'b0;
    wire        div_clk;
    wire  [6:0] code;
    wire        inj_en;
    wire        done;
    wire        busy;
    wire  [9:0] count;

    qlo_cal dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .idle    (idle),
        .div_clk (div_clk),
        .code    (code),
        .inj_en  (inj_en),
        .done    (done),
        .busy    (busy),
        .count   (count)
    );

    qlo_ring_model #(.SEED(SEED)) ring (
        .code    (code),
        .inj_en  (inj_en),
        .div_clk (div_clk)
    );

    always #(CLK_HALF_FS) clk = ~clk;

    // BOOKKEEPING
    localparam int PHASE_OFF = 0;
    localparam int PHASE_SAR = 1;
    localparam int PHASE_TRACK = 2;

    integer seed = SEED;
    int     failures = 0;
    int     unknown_outputs = 0;
    int     messages = 0;
    int     phase = PHASE_OFF;
    bit     watch_x = 1'b0;
    int     case_index = 0;

    task automatic fail(input string text);
        failures++;
        if (messages < MAX_MESSAGES)
            $display("FAIL %s at %0.3f us: %s", case_name, $realtime / 1e9, text);
        messages++;
    endtask

    function automatic bit known(input logic [31:0] value, input int width);
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                return 1'b0;
        return 1'b1;
    endfunction

    // Every output port that is X or Z anywhere counts once per look.
    task automatic count_unknown(input string when);
        int ports;
        ports = 0;
        if (!known(code, 7))   ports++;
        if (!known(inj_en, 1)) ports++;
        if (!known(done, 1))   ports++;
        if (!known(busy, 1))   ports++;
        if (!known(count, 10)) ports++;
        if (ports != 0) begin
            unknown_outputs += ports;
            if (messages < MAX_MESSAGES)
                $display("UNKNOWN %s at %0.3f us, %s: code=%b inj_en=%b done=%b busy=%b count=%b",
                         case_name, $realtime / 1e9, when, code, inj_en, done, busy, count);
            messages++;
        end
    endtask

    task automatic check_reset_values(input string when);
        count_unknown(when);
        if (code !== 7'd64 || inj_en !== 1'b1 || done !== 1'b0 || busy !== 1'b0 || count !== 10'd0)
            fail($sformatf("%s: outputs are not the reset values", when));
    endtask

    always @(negedge clk)
        if (watch_x)
            count_unknown("running");

    // EVENT TIMES
    time t_inj_fall = 0;
    time t_idle_rise = 0;
    time t_code_change = 0;
    time t_open = 0;
    bit  short_gaps = 1'b0;
    int  gap_falls = 0;

    always @(code)
        t_code_change = $time;

    always @(negedge inj_en) begin
        t_inj_fall = $time;
        if (phase == PHASE_TRACK) begin
            gap_falls++;
            if (idle !== 1'b1)
                fail("inj_en fell outside an idle gap");
        end
    end

    always @(posedge inj_en) begin
        if (phase == PHASE_TRACK && !short_gaps && idle !== 1'b1)
            fail("inj_en rose after its idle gap ended");
    end

    // REFERENCE LOOP
    logic [6:0] ref_code;
    int         sar_steps;
    int         last_move;
    bit         converged;
    int         converged_gap;
    int         changes;
    int         held;                 // moves stopped by the hold band
    int         dropped;              // moves past either end of the code
    int         last_count;
    int         gap_index;
    int         gap_windows;
    int         windows_checked;

    // The two flip-flops delay each Gray sample, so the window counted ends two cycles before its latch.
    task automatic check_window(input time t_close, input logic [6:0] code_during, input logic inj_during,
                                input time inj_fall, input time code_change, input time ring_change,
                                input longint period_fs);
        longint window_fs;
        time    counted_from;
        time    counted_to;
        int     low;
        int     high;
        int     error;
        int     move;
        logic [6:0] expected;

        window_fs = t_close - t_open;
        counted_from = t_open - SYNC_STAGES * CLK_PERIOD_FS;
        counted_to = t_close - SYNC_STAGES * CLK_PERIOD_FS;
        windows_checked++;

        if (window_fs != WINDOW_CYCLES * CLK_PERIOD_FS)
            fail($sformatf("window of %0.3f ns, not %0d clk cycles", window_fs / 1e6, WINDOW_CYCLES));
        if (inj_during !== 1'b0 || counted_from < inj_fall + SETTLE_FS)
            fail("window opened less than 0.2 us after inj_en fell");
        if (counted_from < code_change + SETTLE_FS)
            fail("window opened less than 0.2 us after a code change");
        if (counted_from < ring_change + SETTLE_FS)
            fail("ring frequency moved less than 0.2 us before the window");

        // COUNT
        low = window_fs / period_fs;
        high = low + (window_fs % period_fs != 0);
        if (count != low && count != high)
            fail($sformatf("count %0d for a ring of %0d to %0d div_clk periods in the window", count, low, high));

        if (phase == PHASE_SAR) begin
            expected = ref_code | (7'd1 << (6 - sar_steps));
            if (sar_steps > 6)
                fail("more than seven SAR windows");
            else if (code_during !== expected)
                fail($sformatf("SAR step %0d counted at code %0d, not %0d", sar_steps, code_during, expected));
            else if (count <= EXPECTED_TARGET)
                ref_code = expected;
            sar_steps++;
            return;
        end

        if (phase != PHASE_TRACK)
            return;

        // TRACKING STEP
        gap_windows++;
        if (counted_from < t_idle_rise || idle !== 1'b1)
            fail("tracking window outside its idle gap");

        error = int'(count) - EXPECTED_TARGET;
        move = 0;
        if (error > 1)
            move = -1;
        else if (error < -1)
            move = 1;
        if (move != 0 && move == -last_move && error <= 3 && error >= -3) begin
            move = 0;
            held++;
        end
        if (int'(code_during) + move < 0 || int'(code_during) + move > 127) begin
            move = 0;
            dropped++;
        end

        expected = code_during + move;
        if (code !== expected)
            fail($sformatf("gap %0d: count %0d at code %0d gave code %0d, not %0d",
                           gap_index, count, code_during, code, expected));

        if (move != 0) begin
            last_move = move;
            if (converged)
                changes++;
        end else if (!converged) begin
            converged = 1'b1;
            converged_gap = gap_index;
        end
        last_count = count;
    endtask

    // Everything the window saw is read before the edge's own updates, and the count after them.
    always @(posedge clk) begin
        logic [6:0] code_during;
        logic       inj_during;
        time        t_close;
        time        inj_fall;
        time        code_change;
        time        ring_change;
        longint     period_fs;
        if (dut.open_window === 1'b1)
            t_open = $time;
        if (dut.close_window === 1'b1) begin
            code_during = code;
            inj_during = inj_en;
            t_close = $time;
            inj_fall = t_inj_fall;
            code_change = t_code_change;
            ring_change = ring.changed_at;
            period_fs = 2 * ring.half_fs;
            #1;
            if (phase != PHASE_OFF)
                check_window(t_close, code_during, inj_during, inj_fall, code_change, ring_change, period_fs);
        end
    end

    // SEQUENCES
    task automatic reset_dut();
        phase = PHASE_OFF;
        watch_x = 1'b0;
        start = 1'b0;
        idle = 1'b0;
        #($unsigned($random(seed)) % CLK_PERIOD_FS);
        rst_n = 1'b0;
        #(NS);
        check_reset_values("reset asserted");
        repeat (4) @(posedge clk);
        #($unsigned($random(seed)) % CLK_PERIOD_FS);
        check_reset_values("reset held");
        rst_n = 1'b1;
        #(NS);
        check_reset_values("reset released");
        repeat (6) @(posedge clk);
        #(NS);
        check_reset_values("after reset");
        watch_x = 1'b1;
    endtask

    task automatic pulse_start();
        @(negedge clk);
        #($unsigned($random(seed)) % CLK_HALF_FS);
        start = 1'b1;
        repeat (3) @(posedge clk);
        start = 1'b0;
    endtask

    task automatic begin_sar();
        ref_code = '0;
        sar_steps = 0;
        phase = PHASE_SAR;
        pulse_start();
    endtask

    task automatic run_sar();
        int cycles;
        begin_sar();
        cycles = 0;
        while (done !== 1'b1 && cycles < SAR_TIMEOUT_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        #(NS);
        if (done !== 1'b1) begin
            fail("SAR did not finish");
            return;
        end
        if (sar_steps != 7)
            fail($sformatf("SAR took %0d windows, not 7", sar_steps));
        if (code !== ref_code)
            fail($sformatf("SAR ended at code %0d, the counts it saw give %0d", code, ref_code));
        if (code < case_sar_low || code > case_sar_high)
            fail($sformatf("SAR code %0d, appiqo.calibration gives %0d to %0d for this ring",
                           code, case_sar_low, case_sar_high));
        if (inj_en !== 1'b1 || busy !== 1'b0)
            fail("injection off or busy after the SAR");
    endtask

    task automatic run_gaps();
        longint gap_fs;
        logic [6:0] code_before;
        gap_fs = longint'(case_gap_ns * NS);
        short_gaps = gap_fs < (WINDOW_CYCLES + 16) * CLK_PERIOD_FS;
        last_move = 0;
        converged = 1'b0;
        converged_gap = -1;
        changes = 0;
        held = 0;
        dropped = 0;
        last_count = -1;
        phase = PHASE_TRACK;

        for (gap_index = 0; gap_index < case_gaps; gap_index++) begin
            #(1500 * NS + $unsigned($random(seed)) % (2000 * NS));
            ring.set_drift(case_drift_mhz * (gap_index + 1) / case_gaps);
            gap_windows = 0;
            gap_falls = 0;
            code_before = code;

            idle = 1'b1;
            t_idle_rise = $time;
            #(gap_fs);
            idle = 1'b0;

            if (short_gaps) begin
                #(ABORT_CYCLES * CLK_PERIOD_FS);
                if (inj_en !== 1'b1)
                    fail("inj_en still low after a short gap");
                if (gap_windows != 0 || code !== code_before)
                    fail("a short gap finished a tracking step");
            end else begin
                if (inj_en !== 1'b1 || busy !== 1'b0)
                    fail($sformatf("gap %0d ended with injection off or busy", gap_index));
                if (gap_windows != 1 || gap_falls != 1)
                    fail($sformatf("gap %0d held %0d windows and %0d enable drops, not one",
                                   gap_index, gap_windows, gap_falls));
            end
        end
        #(2000 * NS);
    endtask

    task automatic run_case(input int index);
        load_case(index);
        ring.set_ring(case_f0_mhz, case_step_mhz);
        reset_dut();

        // A reset in the middle of a search must leave every output at its reset value.
        if (index == 0) begin
            begin_sar();
            repeat (300) @(posedge clk);
            reset_dut();
        end

        run_sar();
        run_gaps();

        if (case_band && !converged)
            fail("the loop never rested");
        if (changes > 1)
            fail($sformatf("%0d code changes after the loop rested", changes));
        if (case_band && (last_count < EXPECTED_TARGET - BAND || last_count > EXPECTED_TARGET + BAND))
            fail($sformatf("last count %0d outside %0d +/- %0d", last_count, EXPECTED_TARGET, BAND));
        $display("case %-10s step %.2f MHz  sar %0d (reference %0d to %0d)  rested at gap %0d  changes %0d  held %0d  dropped %0d  code %0d  last count %0d",
                 case_name, case_step_mhz, ref_code, case_sar_low, case_sar_high, converged_gap, changes,
                 held, dropped, code, last_count);
        phase = PHASE_OFF;
    endtask

    task automatic report();
        $display("checked %0d counting windows", windows_checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
    endtask

    initial begin
        windows_checked = 0;
        if (dut.TARGET_COUNT != EXPECTED_TARGET)
            fail($sformatf("qlo_cal TARGET_COUNT %0d, appiqo.calibration %0d", dut.TARGET_COUNT, EXPECTED_TARGET));
        for (case_index = 0; case_index < CASE_COUNT; case_index++)
            run_case(case_index);
        report();
        $finish(0);
    end

    initial begin
        #(WATCHDOG_FS);
        fail("watchdog");
        report();
        $finish(0);
    end

endmodule
