// ------------------------------------------------------------------------------
// gadvin_model.sv     timed model of the gadvin converter
// ------------------------------------------------------------------------------

`timescale 1fs/1fs

// Each segment has a tap delay (input to its TAP), a drive delay (TAP to the
// next segment's input) and a latch delay (TAP through the arbiter's input
// inverter to the latch), for the start and the stop path. The edge buffers
// add a delay common to the five lines and a branch delay for each line.
// Every delay and every arbiter offset of one instance is drawn once, at time
// 0, from the normal distributions of its stage class in the parameter file
// (+model_params), with the seed +model_seed.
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

    localparam int     LINES     = 5;
    localparam int     MAX_STAGE = 16;
    localparam longint RESET_FS  = 2_400_000;   // RB low after capture
    localparam longint OUTPUT_FS = 300_000;     // Gray to binary after the flops

    typedef longint delays_t [LINES][MAX_STAGE + 1];

    delays_t start_tap, start_drive, start_latch, stop_tap, stop_drive, stop_latch, offset;
    delays_t start_arrival, stop_arrival;
    longint  end_arrival;

    // the 31 arbiters in line order, for the capture loop
    localparam int ARBITERS = 31;
    int      arbiter_start    [0:ARBITERS-1];
    int      arbiter_stop     [0:ARBITERS-1];
    int      arbiter_threshold[0:ARBITERS-1];
    longint  start_branch [LINES];
    longint  stop_branch  [LINES];
    longint  start_common, stop_common;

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

    // stage class of each stage, as the stage deck names them
    function automatic string stage_class(input int line, input int stage);
        if (line == 0) begin
            if (stage == 1) return "l0_drawn_first";
            if (stage == 2) return "l0_drawn_second";
            if (stage <= 8) return "l0_drawn";
            return $sformatf("l0_stage%0d", stage);
        end
        if (stage == 1) return $sformatf("l%0d_first", line);
        if (stage == 2) return $sformatf("l%0d_second", line);
        return $sformatf("l%0d_stage%0d", line, stage);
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
        string  path, kind;
        longint start_at, stop_at;
        int     index;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "gadvin_model: no +model_params=FILE");
        if (!$value$plusargs("model_seed=%d", seed))
            seed = 1;
        read_parameters(path);

        // fixed order of draws
        start_common = draw("buffer");
        stop_common  = draw("buffer");
        for (int line = 0; line < LINES; line++) begin
            start_branch[line] = draw($sformatf("buffer_line%0d", line));
            stop_branch[line]  = draw($sformatf("buffer_line%0d", line));
        end
        for (int line = 0; line < LINES; line++)
            for (int stage = 1; stage <= stages(line) + 1; stage++) begin
                // the stage after the last is the dummy that ends the line
                kind = stage_class(line, stage > stages(line) ? stage - 1 : stage);
                start_tap[line][stage]   = draw({kind, "_start_tap"});
                start_drive[line][stage] = draw({kind, "_start_drive"});
                start_latch[line][stage] = draw({kind, "_start_latch"});
                stop_tap[line][stage]    = draw({kind, "_stop_tap"});
                stop_drive[line][stage]  = draw({kind, "_stop_drive"});
                stop_latch[line][stage]  = draw({kind, "_stop_latch"});
                offset[line][stage]      = draw("arbiter");
            end

        // latch arrivals after the pin edges: the buffer, stages 1 to n-1 in
        // full, and the tap and latch delays of stage n
        for (int line = 0; line < LINES; line++) begin
            start_at = start_common + start_branch[line];
            stop_at  = stop_common + stop_branch[line];
            for (int stage = 1; stage <= stages(line) + 1; stage++) begin
                start_arrival[line][stage] = start_at + start_tap[line][stage]
                                             + start_latch[line][stage];
                stop_arrival[line][stage]  = stop_at + stop_tap[line][stage]
                                             + stop_latch[line][stage];
                start_at += start_tap[line][stage] + start_drive[line][stage];
                stop_at  += stop_tap[line][stage] + stop_drive[line][stage];
            end
            // DONE is the start output of line 0's dummy stage
            if (line == 0)
                end_arrival = start_at;
        end
        index = 0;
        for (int line = 0; line < LINES; line++)
            for (int stage = 1; stage <= stages(line); stage++) begin
                // START wins when STOP lags by more than the threshold
                arbiter_start[index]     = start_arrival[line][stage];
                arbiter_stop[index]      = stop_arrival[line][stage];
                arbiter_threshold[index] = start_arrival[line][stage] - stop_arrival[line][stage]
                                           - offset[line][stage];
                index++;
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
