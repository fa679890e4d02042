// =============================================================================
// tb_readout_control.v    self-checking bench of the readout controller
// =============================================================================

`timescale 1ps/1fs

module tb_readout_control;

    parameter integer K = 4;

    // -------------------------------------------------------------------------
    // Datasheet figures the bench holds the controller to
    // -------------------------------------------------------------------------

    localparam integer START_EDGES   = 5;
    localparam integer RESTART_EDGES = 3;
    localparam integer STOP_EDGES    = 3;
    localparam integer BIAS          = 1;
    localparam integer PRESET        = 40;
    localparam integer LOCK_AFTER    = 32;
    localparam integer DROP_AFTER    = 4;
    localparam integer LATENCY       = 3;
    localparam integer WINDOW        = 1 << K;

    // -------------------------------------------------------------------------
    // Readout model
    // -------------------------------------------------------------------------

    // Times in fs. REF rises 5 ns into the run as in the transfer bench. The
    // lock window is the tt figure of the lock_window bench, and a self-test
    // switch that moves disturbs FB for two and a half REF periods.
    localparam signed [63:0] REF_FS      = 64'sd25_000_000;
    localparam signed [63:0] HALF_FS     = 64'sd12_500_000;
    localparam signed [63:0] REF_DELAY   = 64'sd5_000_000;
    localparam signed [63:0] CLOCK_DELAY = 64'sd1_234_567;
    localparam signed [63:0] LIMIT_FS    = 64'sd71_500;
    localparam signed [63:0] SETTLE_FS   = 64'sd62_500_000;
    localparam signed [63:0] DISTURB_FS  = 64'sd1_500_000;
    localparam integer       MAX_CYCLES  = 3 * WINDOW + 4096;

    reg ref_clk;
    reg count_clk;
    reg reset_n;
    reg start;
    reg selftest_request;
    reg miss;
    reg rep_lo;
    reg fb;
    reg rep_hi;

    wire                en_bias;
    wire                en_vco;
    wire                en_cp;
    wire                preset;
    wire                selftest;
    wire                lock;
    wire signed [23:0]  n_sense;
    wire signed [23:0]  n_span;
    wire                code_valid;
    wire                code_selftest;

    readout_control #(.K(K)) dut (
        .ref_clk          (ref_clk),
        .count_clk        (count_clk),
        .reset_n          (reset_n),
        .start            (start),
        .selftest_request (selftest_request),
        .miss             (miss),
        .rep_lo           (rep_lo),
        .fb               (fb),
        .rep_hi           (rep_hi),
        .en_bias          (en_bias),
        .en_vco           (en_vco),
        .en_cp            (en_cp),
        .preset           (preset),
        .selftest         (selftest),
        .lock             (lock),
        .n_sense          (n_sense),
        .n_span           (n_span),
        .code_valid       (code_valid),
        .code_selftest    (code_selftest)
    );

    // -------------------------------------------------------------------------
    // Case settings
    // -------------------------------------------------------------------------

    reg [255:0]       name;
    integer           cycle;
    integer           errors;
    integer           p;
    reg               slip;
    reg               unheld;
    reg               edges_on;
    reg               ideal_holds;
    reg               ideal_fails;
    integer           seed;
    reg signed [63:0] phase_fs;
    reg signed [63:0] phase_jitter;
    reg signed [63:0] sense_fs;
    reg signed [63:0] sense_jitter;
    reg signed [63:0] span_fs;
    reg signed [63:0] selftest_fs;

    task fail;
        input [1023:0] text;
        begin
            $display("tb: error at cycle %0d: %0s", cycle, text);
            errors = errors + 1;
        end
    endtask

    // -------------------------------------------------------------------------
    // REF
    // -------------------------------------------------------------------------

    initial begin
        cycle   = -1;
        ref_clk = 1'b0;
        #(REF_DELAY / 1000.0);
        forever begin
            cycle   = cycle + 1;
            ref_clk = 1'b1;
            #(HALF_FS / 1000.0);
            ref_clk = 1'b0;
            #(HALF_FS / 1000.0);
        end
    end

    function signed [63:0] rising;
        input integer n;
        begin
            rising = REF_DELAY + n * REF_FS;
        end
    endfunction

    // -------------------------------------------------------------------------
    // COUNT_CLK
    // -------------------------------------------------------------------------

    // Edge j lies at j 2^K / p REF periods, rounded down to the fs, so the
    // clock repeats exactly every 2^K REF periods.
    integer           clock_edges;
    reg signed [63:0] last_clock_fs;
    reg signed [63:0] last_edge_fs;

    initial begin : count_clock
        reg signed [63:0] span;
        reg signed [63:0] now;
        reg signed [63:0] rise;
        reg signed [63:0] fall;
        reg signed [63:0] j;
        count_clk     = 1'b0;
        clock_edges   = 0;
        last_clock_fs = -1;
        span          = REF_FS << K;
        j             = 0;
        #1;
        now = 1000;
        forever begin
            rise = CLOCK_DELAY + (j * span) / p;
            fall = CLOCK_DELAY + ((2 * j + 1) * span) / (2 * p);
            #((rise - now) / 1000.0);
            now = rise;
            if (rise == last_edge_fs) begin
                fail("a readout edge falls on a COUNT_CLK edge");
            end
            clock_edges   = clock_edges + 1;
            last_clock_fs = rise;
            count_clk     = 1'b1;
            #((fall - now) / 1000.0);
            now       = fall;
            count_clk = 1'b0;
            j         = j + 1;
        end
    end

    // -------------------------------------------------------------------------
    // Pair records
    // -------------------------------------------------------------------------

    // One pair of edges per REF cycle, FB at the REF rising edge plus the
    // phase error, REP_LO the sense interval before FB, REP_HI the span after
    // REP_LO. The clock edge count at each edge gives the expected codes.
    integer           lo_at       [0:MAX_CYCLES-1];
    integer           fb_at       [0:MAX_CYCLES-1];
    integer           hi_at       [0:MAX_CYCLES-1];
    reg signed [63:0] phase_at    [0:MAX_CYCLES-1];
    reg signed [63:0] sense_at    [0:MAX_CYCLES-1];
    reg signed [63:0] span_at     [0:MAX_CYCLES-1];
    reg               selftest_at [0:MAX_CYCLES-1];
    reg               lock_at     [0:MAX_CYCLES-1];
    reg               disturbed   [0:MAX_CYCLES-1];

    integer           change_cycle;
    integer           plan_pair;
    reg signed [63:0] plan_fs;
    reg signed [63:0] plan_lo;
    reg signed [63:0] plan_fb;
    reg signed [63:0] plan_hi;
    reg               plan_miss;
    event             plan;

    always @(selftest) begin
        change_cycle = cycle;
    end

    function signed [63:0] jitter;
        input signed [63:0] amplitude;
        begin
            if (amplitude == 0) begin
                jitter = 0;
            end else begin
                jitter = $random(seed) % (amplitude + 1);
            end
        end
    endfunction

    function flagged;
        input signed [63:0] phase;
        begin
            flagged = phase > LIMIT_FS || phase < -LIMIT_FS;
        end
    endfunction

    // 39 MHz against 40 MHz: FB slips 641,025 fs a cycle
    function signed [63:0] slipped;
        input integer n;
        reg signed [63:0] phase;
        begin
            phase = (n * 64'sd641_025) % REF_FS;
            slipped = phase > HALF_FS ? phase - REF_FS : phase;
        end
    endfunction

    // The lock window cell captures each cycle's verdict on the falling REF
    // edge and holds it for a period. The next pair is planned there too.
    always @(negedge ref_clk) begin : planner
        integer next;
        if (cycle >= 0 && !unheld) begin
            miss = flagged(phase_at[cycle]);
        end
        next = cycle + 1;
        if (next >= MAX_CYCLES) begin
            fail("the case ran past the bench's record");
            $fatal(1, "FAIL %0s", name);
        end
        phase_at[next]    = slip ? slipped(next) : phase_fs + jitter(phase_jitter);
        sense_at[next]    = sense_fs + jitter(sense_jitter) + (selftest ? selftest_fs : 0);
        span_at[next]     = span_fs + jitter(sense_jitter);
        selftest_at[next] = selftest;
        lock_at[next]     = lock;
        disturbed[next]   = 1'b0;
        plan_pair = next;
        plan_fs   = rising(cycle) + HALF_FS;
        plan_fb   = rising(next) + phase_at[next];
        plan_lo   = plan_fb - sense_at[next];
        plan_hi   = plan_lo + span_at[next];
        plan_miss = flagged(phase_at[next]);
        -> plan;
    end

    task readout_edge;
        input signed [63:0] at;
        begin
            if (at == last_clock_fs) begin
                fail("a readout edge falls on a COUNT_CLK edge");
            end
            last_edge_fs = at;
        end
    endtask

    always @(plan) begin : lo_edge
        integer n;
        n = plan_pair;
        if (edges_on) begin
            #((plan_lo - plan_fs) / 1000.0);
            readout_edge(plan_lo);
            lo_at[n] = clock_edges;
            rep_lo   = 1'b1;
            #8000;
            rep_lo   = 1'b0;
        end
    end

    always @(plan) begin : fb_edge
        integer n;
        reg signed [63:0] at;
        n  = plan_pair;
        at = plan_fb;
        if (edges_on) begin
            #((at - plan_fs) / 1000.0);
            if (change_cycle >= 0 && at > rising(change_cycle)
                    && at - rising(change_cycle) < SETTLE_FS) begin
                disturbed[n] = 1'b1;
                #(DISTURB_FS / 1000.0);
                at = at + DISTURB_FS;
            end
            readout_edge(at);
            fb_at[n] = clock_edges;
            fb       = 1'b1;
            #8000;
            fb       = 1'b0;
        end
    end

    always @(plan) begin : hi_edge
        integer n;
        n = plan_pair;
        if (edges_on) begin
            #((plan_hi - plan_fs) / 1000.0);
            readout_edge(plan_hi);
            hi_at[n] = clock_edges;
            rep_hi   = 1'b1;
            #8000;
            rep_hi   = 1'b0;
        end
    end

    // The failing MISS of review C3: a pulse from 0.3 ns to 2 ns after the
    // REF edge, gone by the next one
    always @(plan) begin : unheld_miss
        if (unheld && plan_miss) begin
            #((HALF_FS + 300_000) / 1000.0);
            miss = 1'b1;
            #1700;
            miss = 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Lock reference
    // -------------------------------------------------------------------------

    // LOCK after LOCK_AFTER samples of MISS low in a row while the pump is
    // enabled, dropped after DROP_AFTER samples high in a row
    reg     expected_lock;
    integer clean_run;
    integer miss_run;
    integer lock_rises;
    integer lock_drops;
    reg     miss_seen;
    reg     en_cp_seen;

    always @(posedge ref_clk) begin : lock_reference
        miss_seen  = miss;
        en_cp_seen = en_cp;
        if (!en_cp_seen) begin
            expected_lock = 1'b0;
            clean_run     = 0;
            miss_run      = 0;
        end else if (!expected_lock) begin
            clean_run = miss_seen ? 0 : clean_run + 1;
            if (clean_run == LOCK_AFTER) begin
                expected_lock = 1'b1;
                clean_run     = 0;
                miss_run      = 0;
            end
        end else begin
            miss_run = miss_seen ? miss_run + 1 : 0;
            if (miss_run == DROP_AFTER) begin
                expected_lock = 1'b0;
                clean_run     = 0;
                miss_run      = 0;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Checks after each REF edge
    // -------------------------------------------------------------------------

    integer windows;
    integer flagged_windows;
    integer last_pair;
    integer code_cycle;
    integer rise_bias;
    integer rise_vco;
    integer rise_preset;
    integer fall_preset;
    integer rise_cp;
    integer fall_all;
    reg     lock_before;
    reg     bias_before;
    reg     vco_before;
    reg     preset_before;
    reg     cp_before;

    always @(posedge ref_clk) begin : after_edge
        #100;
        if (lock !== expected_lock) begin
            fail("LOCK differs from the count of MISS samples");
        end
        if (lock && !lock_before) begin
            lock_rises = lock_rises + 1;
            $display("tb: cycle %0d LOCK rises", cycle);
        end
        if (!lock && lock_before) begin
            lock_drops = lock_drops + 1;
            $display("tb: cycle %0d LOCK drops", cycle);
        end
        if (en_bias && !bias_before && rise_bias < 0) rise_bias = cycle;
        if (en_vco && !vco_before && rise_vco < 0) rise_vco = cycle;
        if (preset && !preset_before && rise_preset < 0) rise_preset = cycle;
        if (!preset && preset_before && fall_preset < 0) fall_preset = cycle;
        if (en_cp && !cp_before && rise_cp < 0) rise_cp = cycle;
        if (!en_bias && bias_before && fall_all < 0) fall_all = cycle;
        lock_before   = lock;
        bias_before   = en_bias;
        vco_before    = en_vco;
        preset_before = preset;
        cp_before     = en_cp;
        if (code_valid) begin
            check_window;
        end
    end

    // The window of a code ends LATENCY REF edges before code_valid
    task check_window;
        integer first;
        integer last;
        integer n;
        integer sense_sum;
        integer span_sum;
        reg     uniform;
        real    sense_ideal;
        real    span_ideal;
        begin
            last  = cycle - LATENCY;
            first = last - WINDOW + 1;
            code_cycle = cycle;
            windows    = windows + 1;
            if (code_selftest) flagged_windows = flagged_windows + 1;
            if (first <= last_pair + 1) begin
                fail("a window does not leave a REF cycle out after the last one");
            end
            last_pair = last;
            sense_sum = 0;
            span_sum  = 0;
            uniform   = 1'b1;
            for (n = first; n <= last; n = n + 1) begin
                sense_sum = sense_sum + fb_at[n] - lo_at[n];
                span_sum  = span_sum + hi_at[n] - lo_at[n];
                if (selftest_at[n] !== code_selftest) begin
                    fail("the self-test flag differs from SELFTEST in its window");
                end
                if (disturbed[n]) begin
                    fail("a window counts a pair taken while the sense node settled");
                end
                if (!lock_at[n]) begin
                    fail("a window counts a pair taken without LOCK");
                end
                if (sense_at[n] != sense_at[first] || span_at[n] != span_at[first]) begin
                    uniform = 1'b0;
                end
            end
            sense_ideal = 1.0 * sense_at[first] * p / REF_FS;
            span_ideal  = 1.0 * span_at[first] * p / REF_FS;
            $display("tb: cycle %0d code pair %0d %0d flag %0d, window %0d to %0d, sense %0d fs",
                cycle, n_sense, n_span, code_selftest, first, last, sense_at[first]);
            if (n_sense != sense_sum || n_span != span_sum) begin
                fail("the codes differ from the clock edges counted between the readout edges");
                $display("tb: expected %0d %0d", sense_sum, span_sum);
            end
            if (uniform) begin
                $display("tb: interval over the clock's fine step %0.3f %0.3f", sense_ideal, span_ideal);
                if (ideal_holds && (n_sense - sense_ideal > 1.0 || sense_ideal - n_sense > 1.0
                        || n_span - span_ideal > 1.0 || span_ideal - n_span > 1.0)) begin
                    fail("a code is more than one count from the interval over the fine step");
                end
                if (ideal_fails && n_sense - sense_ideal <= 1.0 && sense_ideal - n_sense <= 1.0) begin
                    fail("N_sense is within one count although COUNT_CLK breaks the rule");
                end
                if (ideal_fails && n_span - span_ideal <= 1.0 && span_ideal - n_span <= 1.0) begin
                    fail("N_span is within one count although COUNT_CLK breaks the rule");
                end
                if (sense_at[first] > 0 && n_sense <= 0 || sense_at[first] < 0 && n_sense >= 0
                        || sense_at[first] == 0 && n_sense != 0) begin
                    if (!ideal_fails) fail("N_sense has the wrong sign");
                end
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Case steps
    // -------------------------------------------------------------------------

    task wait_cycles;
        input integer count;
        begin
            repeat (count) @(posedge ref_clk);
        end
    endtask

    // Waits for the next code pair, failing after a limit in REF cycles
    task wait_code;
        input integer limit;
        integer seen;
        begin
            seen = windows;
            while (windows == seen && limit > 0) begin
                @(posedge ref_clk);
                #200;
                limit = limit - 1;
            end
            if (windows == seen) begin
                fail("no code pair arrived");
            end
        end
    endtask

    task finish;
        begin
            if (errors == 0) begin
                $display("PASS %0s", name);
                $finish(0);
            end
            $display("FAIL %0s: %0d errors", name, errors);
            $fatal(1, "FAIL %0s", name);
        end
    endtask

    // Lock held, then misses of either sign past the window: three lags
    // keep LOCK, four leads drop it, and it comes back after 32 clean cycles
    task case_lock_exact;
        begin
            phase_fs     = 64'sd0;
            phase_jitter = 64'sd50_000;
            wait_cycles(START_EDGES + BIAS + PRESET + LOCK_AFTER + 20);
            if (lock_rises != 1) fail("no LOCK after 32 clean cycles");
            @(negedge ref_clk);
            phase_fs = 64'sd2_000_000;
            phase_jitter = 64'sd0;
            wait_cycles(3);
            @(negedge ref_clk);
            phase_fs = 64'sd0;
            phase_jitter = 64'sd50_000;
            wait_cycles(10);
            if (lock_drops != 0) fail("LOCK drops after three misses");
            @(negedge ref_clk);
            phase_fs = -64'sd2_000_000;
            phase_jitter = 64'sd0;
            wait_cycles(4);
            @(negedge ref_clk);
            phase_fs = 64'sd0;
            phase_jitter = 64'sd50_000;
            wait_cycles(LOCK_AFTER + 10);
            if (lock_drops != 1) fail("LOCK does not drop after four misses");
            if (lock_rises != 2) fail("LOCK does not return after 32 clean cycles");
        end
    endtask

    // MISS high for one whole REF cycle in every 32, so 31 clean cycles
    // stand between misses
    task case_lock_isolated;
        integer n;
        begin
            wait_cycles(START_EDGES + BIAS);
            for (n = 0; n < 400; n = n + 1) begin
                @(negedge ref_clk);
                phase_fs = (cycle % 32 == 0) ? 64'sd2_000_000 : 64'sd0;
            end
            if (lock_rises != 0) fail("LOCK with a miss in every 32 cycles");
        end
    endtask

    task case_steady;
        input signed [63:0] phase;
        begin
            phase_fs = phase;
            wait_cycles(START_EDGES + BIAS + PRESET + 400);
            if (unheld && lock_rises != 1) fail("no LOCK with the unheld MISS of review C3");
            if (!unheld && lock_rises != 0) fail("LOCK with a steady phase error past the window");
        end
    endtask

    // Requests set and cleared in the middle of a window
    task case_selftest;
        integer request_cycle;
        begin
            phase_jitter = 64'sd30_000;
            sense_fs     = 64'sd120_000;
            sense_jitter = 64'sd20_000;
            span_fs      = 64'sd300_000;
            selftest_fs  = 64'sd100_000;
            wait_code(400);
            wait_code(4 * WINDOW);
            wait_cycles(2 + WINDOW / 2 - LATENCY);
            @(negedge ref_clk);
            selftest_request = 1'b1;
            request_cycle = cycle;
            wait_code(4 * WINDOW);
            if (code_selftest || last_pair < request_cycle || last_pair - WINDOW >= request_cycle) begin
                fail("the window of the request does not end with the flag clear");
            end
            wait_code(4 * WINDOW);
            if (!code_selftest) fail("the window after the request is not flagged");
            wait_code(4 * WINDOW);
            wait_cycles(2 + WINDOW / 2 - LATENCY);
            @(negedge ref_clk);
            selftest_request = 1'b0;
            request_cycle = cycle;
            wait_code(4 * WINDOW);
            if (!code_selftest || last_pair < request_cycle) begin
                fail("the window of the release does not end flagged");
            end
            wait_code(4 * WINDOW);
            if (code_selftest) fail("the window after the release is flagged");
        end
    endtask

    // Four misses in the middle of a window: no code for it, codes after
    // the return of LOCK
    task case_window_abort;
        integer before;
        begin
            sense_fs     = 64'sd80_000;
            sense_jitter = 64'sd20_000;
            span_fs      = 64'sd300_000;
            wait_code(400);
            wait_code(4 * WINDOW);
            wait_cycles(2 + WINDOW / 2 - LATENCY);
            @(negedge ref_clk);
            phase_fs = 64'sd2_000_000;
            wait_cycles(5);
            @(negedge ref_clk);
            phase_fs = 64'sd0;
            before = windows;
            wait_cycles(LOCK_AFTER + 2);
            if (windows != before) fail("a code pair arrived for the window cut by the loss of LOCK");
            if (lock_drops != 1) fail("LOCK does not drop after four misses");
            wait_code(4 * WINDOW);
            wait_code(4 * WINDOW);
        end
    endtask

    // FB from 160 ps ahead of REP_LO to 160 ps behind it
    task case_signed;
        integer step;
        begin
            span_fs = 64'sd300_000;
            for (step = 0; step < 5; step = step + 1) begin
                @(negedge ref_clk);
                case (step)
                    0: sense_fs = -64'sd160_000;
                    1: sense_fs = -64'sd40_000;
                    2: sense_fs = 64'sd0;
                    3: sense_fs = 64'sd40_000;
                    default: sense_fs = 64'sd160_000;
                endcase
                if (step == 0) wait_code(400);
                wait_cycles(3 * (WINDOW + 1));
            end
            if (windows < 10) fail("fewer than ten code pairs");
        end
    endtask

    // Intervals of 96 ps and 240 ps, review case C2
    task case_count;
        begin
            sense_fs = 64'sd96_000;
            span_fs  = 64'sd240_000;
            wait_code(400 + WINDOW);
            if (K < 16) wait_code(2 * WINDOW);
        end
    endtask

    task case_timeline;
        begin
            wait_cycles(120);
            if (rise_bias != START_EDGES - 1) fail("EN_BIAS does not rise at the fifth REF edge");
            if (rise_preset != START_EDGES - 1 + BIAS) fail("PRESET does not follow EN_BIAS by BIAS_CYCLES");
            if (fall_preset != rise_preset + PRESET) fail("PRESET is not held for PRESET_CYCLES");
            if (rise_cp != fall_preset) fail("EN_CP does not rise as PRESET falls");
            if (rise_vco != fall_preset) fail("EN_VCO does not rise as PRESET falls");
            if (lock_rises != 1) fail("no LOCK in the timeline");
            @(negedge ref_clk);
            start = 1'b0;
            fall_all = -1;
            wait_cycles(STOP_EDGES - 1);
            #100;
            if (!en_bias || !en_cp) fail("the enables fall before the start synchroniser");
            wait_cycles(1);
            #100;
            if (en_bias || en_vco || en_cp || preset || selftest) begin
                fail("the enables are not off three REF edges after start falls");
            end
            if (!lock) fail("LOCK falls with the enables, not one edge after them");
            wait_cycles(1);
            #100;
            if (lock) fail("LOCK is not off four REF edges after start falls");
            wait_cycles(9);
            @(negedge ref_clk);
            start = 1'b1;
            rise_bias   = -1;
            rise_vco    = -1;
            rise_preset = -1;
            fall_preset = -1;
            rise_cp     = -1;
            wait_cycles(RESTART_EDGES + BIAS + PRESET + 2);
            if (rise_bias != cycle - BIAS - PRESET - 2) fail("EN_BIAS does not rise three REF edges after start");
            if (fall_preset != rise_bias + BIAS + PRESET) fail("the second PRESET is not held for PRESET_CYCLES");
        end
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        errors           = 0;
        seed             = 11;
        slip             = 1'b0;
        unheld           = 1'b0;
        edges_on         = 1'b1;
        ideal_holds      = 1'b0;
        ideal_fails      = 1'b0;
        phase_fs         = 64'sd0;
        phase_jitter     = 64'sd0;
        sense_fs         = 64'sd100_000;
        sense_jitter     = 64'sd0;
        span_fs          = 64'sd300_000;
        selftest_fs      = 64'sd0;
        change_cycle     = -1;
        phase_at[0]      = 64'sd0;
        last_edge_fs     = -1;
        windows          = 0;
        flagged_windows  = 0;
        last_pair        = -2;
        lock_rises       = 0;
        lock_drops       = 0;
        expected_lock    = 1'b0;
        clean_run        = 0;
        miss_run         = 0;
        lock_before      = 1'b0;
        bias_before      = 1'b0;
        vco_before       = 1'b0;
        preset_before    = 1'b0;
        cp_before        = 1'b0;
        rise_bias        = -1;
        rise_vco         = -1;
        rise_preset      = -1;
        fall_preset      = -1;
        rise_cp          = -1;
        fall_all         = -1;
        reset_n          = 1'b0;
        start            = 1'b1;
        selftest_request = 1'b0;
        miss             = 1'b0;
        rep_lo           = 1'b0;
        fb               = 1'b0;
        rep_hi           = 1'b0;
        if (!$value$plusargs("case=%s", name)) begin
            $fatal(1, "FAIL: no +case given");
        end
        if (!$value$plusargs("p=%d", p) || p <= 0) begin
            $fatal(1, "FAIL %0s: no COUNT_CLK numerator +p given", name);
        end
        $display("tb: case %0s, K %0d, COUNT_CLK 40 MHz x %0d / %0d", name, K, p, WINDOW);
        #1000;
        reset_n = 1'b1;

        if (name == "timeline") begin
            case_timeline;
        end else if (name == "lock_exact") begin
            case_lock_exact;
        end else if (name == "lock_isolated") begin
            case_lock_isolated;
        end else if (name == "lock_lag") begin
            case_steady(64'sd2_000_000);
        end else if (name == "lock_lead") begin
            case_steady(-64'sd2_000_000);
        end else if (name == "lock_slip") begin
            slip     = 1'b1;
            edges_on = 1'b0;
            case_steady(64'sd0);
        end else if (name == "miss_unheld") begin
            unheld = 1'b1;
            case_steady(64'sd2_000_000);
        end else if (name == "selftest") begin
            case_selftest;
        end else if (name == "window_abort") begin
            case_window_abort;
        end else if (name == "signed") begin
            ideal_holds = 1'b1;
            case_signed;
        end else if (name == "count_odd" || name == "production") begin
            ideal_holds = 1'b1;
            case_count;
        end else if (name == "count_even") begin
            ideal_fails = 1'b1;
            case_count;
        end else begin
            $fatal(1, "FAIL %0s: no such case", name);
        end
        finish;
    end

endmodule
