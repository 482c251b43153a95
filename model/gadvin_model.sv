// ------------------------------------------------------------------------------
// gadvin_model.sv     timed model of the gadvin converter
// ------------------------------------------------------------------------------

`timescale 1fs/1fs

// Each segment has a tap delay (input to its TAP) and a drive delay (TAP to
// the next segment's input). Every arbiter has a latch delay from its start
// tap to the fall of Q and one from its stop tap to the fall of QB, each
// side arriving alone, so the latch decides on the edges that its taps
// have. Lines 0 to 2 read the taps of stop line A and lines 3 and 4 those of
// stop line B, so a stop segment is drawn once and every line that reads its
// tap sees the same draw. The edge buffers add a common delay on each side and a
// branch delay for each start line and each stop line. Every delay and
// every arbiter offset of one instance is drawn once, at time 0, from the
// normal distributions named in the parameter file (+model_params), with the
// seed +model_seed.
//
// An arbiter passes (START won) when START reaches its latch earlier than
// STOP does, by more than the latch's offset. The states are captured on the
// falling CLK edge, as the circuit's output flops do; VALID is the start path
// reaching the end of line 0 by then. RB then clears the arm latches and the
// lines, and edges are ignored until it rises RESET_FS later.

module gadvin_model (
    input  logic       START,
    input  logic       STOP,
    input  logic       RST,
    input  logic       CLK,
    output logic [4:0] CODE,
    output logic       VALID
);

    localparam int     LINES      = 5;
    localparam int     STOP_LINES = 2;
    localparam int     MAX_STAGE  = 16;
    localparam longint RESET_FS   = 2_400_000;   // RB low after capture
    localparam longint OUTPUT_FS  = 300_000;     // Gray to binary after the flops

    typedef longint line_delays_t [LINES][1:MAX_STAGE];
    typedef longint stop_delays_t [STOP_LINES][1:MAX_STAGE];

    line_delays_t start_tap, start_drive, start_latch, stop_latch, offset;
    stop_delays_t stop_tap, stop_drive;
    longint       start_branch [LINES];
    longint       stop_branch  [STOP_LINES];
    longint       start_common, stop_common, end_arrival;

    // the 31 arbiters in line order, for the capture loop
    localparam int ARBITERS = 31;
    longint  arbiter_start    [0:ARBITERS-1];
    longint  arbiter_stop     [0:ARBITERS-1];
    longint  arbiter_threshold[0:ARBITERS-1];

    longint  released_at;
    longint  start_time, stop_time;
    logic    started, stopped;

    logic [16:1] state0;
    logic [8:1]  state1;
    logic [4:1]  state2;
    logic [2:1]  state3;
    logic [1:1]  state4;
    logic [4:0]  gray, code;
    logic        done;

    // ==========================================================================
    // Parameters
    // ==========================================================================

    function automatic int stages(input int line);
        return MAX_STAGE >> line;
    endfunction

    function automatic int stop_line(input int line);
        return line < 3 ? 0 : 1;
    endfunction

    function automatic int stop_stages(input int index);
        return index == 0 ? MAX_STAGE : 2;
    endfunction

    function automatic string stop_name(input int index);
        return index == 0 ? "a" : "b";
    endfunction

    string  names  [$];
    real    means  [$];
    real    sigmas [$];
    integer seed;

    // lines of name, mean and sigma in ps; # starts a comment
    task automatic read_parameters(input string path);
        integer file, count, number;
        string  text, name;
        real    mean, sigma;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "gadvin_model: cannot open %s", path);
        number = 0;
        while ($fgets(text, file)) begin
            number++;
            if (text.len() == 0 || text[0] == "#" || text[0] == "\n")
                continue;
            count = $sscanf(text, "%s %f %f", name, mean, sigma);
            if (count != 3)
                $fatal(1, "gadvin_model: %s line %0d is not name, mean and sigma", path, number);
            names.push_back(name);
            means.push_back(mean);
            sigmas.push_back(sigma);
        end
        $fclose(file);
    endtask

    // one draw in fs from the named distribution, given in ps
    function automatic longint draw(input string name);
        for (int i = 0; i < names.size(); i++)
            if (names[i] == name) begin
                if (sigmas[i] < 0)
                    $fatal(1, "gadvin_model: %s has a negative sigma", name);
                return $dist_normal(seed, $rtoi(means[i] * 1000.0), $rtoi(sigmas[i] * 1000.0));
            end
        $fatal(1, "gadvin_model: the parameter file has no %s", name);
        return 0;
    endfunction

    initial begin
        string  path, place;
        longint start_at, stop_at [STOP_LINES][0:MAX_STAGE];
        int     index, shared;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "gadvin_model: no +model_params=FILE");
        if (!$value$plusargs("model_seed=%d", seed))
            seed = 1;
        read_parameters(path);

        // fixed order of draws
        start_common = draw("buffer_start");
        stop_common  = draw("buffer_stop");
        for (int line = 0; line < LINES; line++)
            start_branch[line] = draw($sformatf("branch_start%0d", line));
        for (int stop = 0; stop < STOP_LINES; stop++)
            stop_branch[stop] = draw({"branch_stop", stop_name(stop)});
        for (int stop = 0; stop < STOP_LINES; stop++)
            for (int stage = 1; stage <= stop_stages(stop); stage++) begin
                place = $sformatf("stop%s_%0d", stop_name(stop), stage);
                stop_tap[stop][stage]   = draw({place, "_tap"});
                stop_drive[stop][stage] = draw({place, "_drive"});
            end
        for (int line = 0; line < LINES; line++)
            for (int stage = 1; stage <= stages(line); stage++) begin
                place = $sformatf("start%0d_%0d", line, stage);
                start_tap[line][stage]   = draw({place, "_tap"});
                start_drive[line][stage] = draw({place, "_drive"});
                start_latch[line][stage] = draw({place, "_latch"});
                stop_latch[line][stage]  = draw($sformatf("stop%s_%0d_latch%0d",
                                                          stop_name(stop_line(line)), stage, line));
                offset[line][stage]      = draw("arbiter");
            end

        // stop taps after the pin edge, each shared by the lines that read it
        for (int stop = 0; stop < STOP_LINES; stop++) begin
            stop_at[stop][0] = stop_common + stop_branch[stop];
            for (int stage = 1; stage <= stop_stages(stop); stage++)
                stop_at[stop][stage] = stop_at[stop][stage - 1]
                                       + (stage > 1 ? stop_drive[stop][stage - 1] : 0)
                                       + stop_tap[stop][stage];
        end

        // latch arrivals after the pin edges: the buffer, stages 1 to n-1 in
        // full, and the tap and latch delays of stage n
        index = 0;
        for (int line = 0; line < LINES; line++) begin
            start_at = start_common + start_branch[line];
            shared   = stop_line(line);
            for (int stage = 1; stage <= stages(line); stage++) begin
                arbiter_start[index] = start_at + start_tap[line][stage] + start_latch[line][stage];
                arbiter_stop[index]  = stop_at[shared][stage] + stop_latch[line][stage];
                // START wins when STOP lags by more than the threshold
                arbiter_threshold[index] = arbiter_start[index] - arbiter_stop[index]
                                           - offset[line][stage];
                start_at += start_tap[line][stage] + start_drive[line][stage];
                index++;
            end
            // DONE leaves line 0's dummy stage, drawn as its stage 16
            if (line == 0)
                end_arrival = start_at + draw("start0_16_tap") + draw("start0_16_drive");
        end
    end

    // ==========================================================================
    // Arm latches
    // ==========================================================================

    // RST holds RB low; RB falls at each capture and rises RESET_FS later
    initial released_at = RESET_FS;

    always @(negedge CLK or negedge RST)
        released_at = $time + RESET_FS;

    function automatic logic armed();
        return !RST && $time >= released_at;
    endfunction

    always @(posedge START)
        if (armed() && !started) begin
            start_time = $time;
            started    = 1'b1;
        end

    always @(posedge STOP)
        if (armed() && !stopped) begin
            stop_time = $time;
            stopped   = 1'b1;
        end

    // ==========================================================================
    // Lines and arbiters at the capture edge
    // ==========================================================================

    gadvin_encode encode (
        .line0 (state0),
        .line1 (state1),
        .line2 (state2),
        .line3 (state3),
        .line4 (state4),
        .gray  (gray),
        .code  (code)
    );

    // ==========================================================================
    // Output flops
    // ==========================================================================

    // An arbiter passes when START has reached its latch and STOP has not, or
    // both have and STOP lags by more than the arbiter's threshold. The flops
    // hold these states here and the Gray bits in the circuit; both feed the
    // same equations. DONE is the start output of line 0's dummy stage.
    initial begin
        {state0, state1, state2, state3, state4} = '0;
        done    = 1'b0;
        started = 1'b0;
        stopped = 1'b0;
    end

    int                  since_start, since_stop, interval;
    logic [ARBITERS-1:0] passed;

    always @(negedge CLK or posedge RST)
        if (RST) begin
            {state0, state1, state2, state3, state4} <= '0;
            done <= 1'b0;
        end else begin
            since_start = $time - start_time;
            since_stop  = $time - stop_time;
            interval    = stop_time - start_time;
            for (int index = 0; index < ARBITERS; index++)
                if (!started || arbiter_start[index] > since_start)
                    passed[index] = 1'b0;
                else if (!stopped || arbiter_stop[index] > since_stop)
                    passed[index] = 1'b1;
                else
                    passed[index] = interval > arbiter_threshold[index];
            {state4, state3, state2, state1, state0} <= passed;
            done <= started && start_time + end_arrival <= $time;
            started = 1'b0;
            stopped = 1'b0;
        end

    always @(posedge RST) begin
        started = 1'b0;
        stopped = 1'b0;
    end

    // VALID and CODE settle after the flops and the Gray-to-binary gates
    always @(code or done)
        {VALID, CODE} <= #(OUTPUT_FS) {done, code};

endmodule
