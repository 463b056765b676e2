// ----------------------------------------------------------------------------
// decimator_bench.sv   self-checking bench of the sinc3 decimator
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module decimator_bench;

    localparam real PERIOD   = 1000.0;   // ns, 1 MHz
    localparam real BS_DELAY = 5.0;      // ns after the rising edge
    localparam int  RATIO    = 256;
    localparam int  TAPS     = 3 * (RATIO - 1) + 1;
    localparam int  FIRST_K  = 3;        // first output with valid high
    localparam int  LATENCY  = 5;        // output k at rising edge 256k + 5
    localparam int  SAMPLE_OFFSET = 2;   // sample n follows rising edge n + 2
    localparam int  MAX_SAMPLES = 8192;
    localparam longint CODE_MAX = (64'sd1 <<< 23) - 1;
    localparam longint CODE_MIN = -(64'sd1 <<< 23);
    localparam real PI = 3.14159265358979323846;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        bs    = 1'b0;
    logic [23:0] code;
    logic        valid;

    decimator dut (
        .clk   (clk),
        .rst_n (rst_n),
        .bs    (bs),
        .code  (code),
        .valid (valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    task automatic fail(input string where, input string what);
        failures++;
        $display("FAIL %s: %s", where, what);
    endtask

    // ------------------------------------------------------------------------
    // Reference: direct sinc3 convolution of the recorded samples
    // ------------------------------------------------------------------------

    longint taps[TAPS];
    int     samples[MAX_SAMPLES];   // +1 or -1, by sample number

    task automatic build_taps;
        longint box2[2 * RATIO - 1];
        longint total;
        for (int m = 0; m < 2 * RATIO - 1; m++)
            box2[m] = (m < RATIO) ? m + 1 : 2 * RATIO - 1 - m;
        for (int j = 0; j < TAPS; j++) begin
            taps[j] = 0;
            for (int i = 0; i < RATIO; i++)
                if (j - i >= 0 && j - i < 2 * RATIO - 1)
                    taps[j] += box2[j - i];
        end
        total = 0;
        for (int j = 0; j < TAPS; j++)
            total += taps[j];
        if (total != (64'sd1 <<< 24))
            fail("taps", $sformatf("sum %0d, not 2^24", total));
        if (taps[0] != 1 || taps[TAPS - 1] != 1)
            fail("taps", "end taps not 1");
        for (int j = 0; j < TAPS; j++)
            if (taps[j] != taps[TAPS - 1 - j])
                fail("taps", $sformatf("not symmetric at %0d", j));
    endtask

    // Output k: samples up to 256k - 1, halved (rounded down), saturated
    function automatic longint reference(input int k);
        longint sum = 0;
        for (int j = 0; j < TAPS; j++) begin
            int n = RATIO * k - 1 - j;
            if (n >= 0)
                sum += taps[j] * samples[n];
        end
        sum = sum >>> 1;
        if (sum > CODE_MAX) sum = CODE_MAX;
        if (sum < CODE_MIN) sum = CODE_MIN;
        return sum;
    endfunction

    // ------------------------------------------------------------------------
    // Bit sources
    // ------------------------------------------------------------------------

    typedef enum {DENSITY, RAMP, SINE, RANDOM} source_t;

    source_t source;
    int      numerator, denominator, accumulator;   // DENSITY
    real     level_start, level_end, amplitude;     // RAMP, SINE
    int      length, sine_period, index;
    real     loop_state, feedback;
    int      seed;

    task automatic start_source(input source_t kind);
        source      = kind;
        accumulator = 0;
        index       = 0;
        loop_state  = 0.0;
        feedback    = 0.0;
    endtask

    // First-order sigma-delta loop for the ramp and the sine
    function automatic bit loop_bit(input real level);
        loop_state = loop_state + level - feedback;
        feedback   = (loop_state >= 0.0) ? 1.0 : -1.0;
        return loop_state >= 0.0;
    endfunction

    function automatic bit next_bit;
        bit result;
        case (source)
            DENSITY: begin
                accumulator += numerator;
                result = accumulator >= denominator;
                if (result) accumulator -= denominator;
            end
            RAMP:   result = loop_bit(level_start
                                      + (level_end - level_start) * index / length);
            SINE:   result = loop_bit(amplitude * $sin(2.0 * PI * index / sine_period));
            RANDOM: result = $random(seed) & 1;
        endcase
        index++;
        return result;
    endfunction

    // ------------------------------------------------------------------------
    // One case: reset, release, run, check
    // ------------------------------------------------------------------------

    // Asserts rst_n 300 ns after a rising edge, whatever the frame, and
    // holds it for three clocks; code and valid must be 0 throughout.
    task automatic reset_dut(input string name);
        @(posedge clk);
        #300.0 rst_n = 1'b0;
        #1.0;
        if (valid !== 1'b0 || code !== 24'd0)
            fail(name, $sformatf("valid %b code %0d just after rst_n fell", valid, code));
        repeat (3) begin
            @(negedge clk);
            if (valid !== 1'b0 || code !== 24'd0)
                fail(name, $sformatf("valid %b code %0d while rst_n is low", valid, code));
        end
    endtask

    // Releases rst_n in the high or the low half of clk, then runs `outputs`
    // outputs from k = 3 on and `extra` clocks more. `fixed` is the code
    // expected of every output, where the source sets it.
    task automatic run_case(input string name, input source_t kind, input bit release_low,
                            input int outputs, input int extra,
                            input bit has_fixed, input longint fixed);
        int     last_edge, seen, edge_number, k;
        longint expected, got;
        bit     value;

        reset_dut(name);
        start_source(kind);
        if (release_low) @(negedge clk); else @(posedge clk);
        #250.0 rst_n = 1'b1;

        last_edge = RATIO * (FIRST_K + outputs - 1) + LATENCY + extra;
        if (last_edge - SAMPLE_OFFSET >= MAX_SAMPLES)
            $fatal(1, "%s: %0d clocks exceed the sample record", name, last_edge);
        seen = 0;
        for (edge_number = 1; edge_number <= last_edge; edge_number++) begin
            @(posedge clk);
            #(BS_DELAY);
            value = next_bit();
            bs = value;
            if (edge_number >= SAMPLE_OFFSET)
                samples[edge_number - SAMPLE_OFFSET] = value ? 1 : -1;

            // outputs change on the rising edge; read them half a period on
            @(negedge clk);
            k = (edge_number - LATENCY) / RATIO;
            if (edge_number >= LATENCY && (edge_number - LATENCY) % RATIO == 0 && k >= FIRST_K) begin
                if (valid !== 1'b1) begin
                    fail(name, $sformatf("valid %b, not 1, after rising edge %0d (output %0d)",
                                         valid, edge_number, k));
                end else begin
                    seen++;
                    got      = longint'($signed(code));
                    expected = reference(k);
                    if ($isunknown(code) || got != expected)
                        fail(name, $sformatf("output %0d: code %0d, reference %0d", k, got, expected));
                    if (has_fixed && got != fixed)
                        fail(name, $sformatf("output %0d: code %0d, not %0d", k, got, fixed));
                end
            end else if (valid !== 1'b0) begin
                fail(name, $sformatf("valid %b, not 0, after rising edge %0d", valid, edge_number));
            end
        end
        if (seen != outputs)
            fail(name, $sformatf("%0d outputs with valid high, not %0d", seen, outputs));
        $display("case %s: %0d outputs checked, %0d failures so far", name, seen, failures);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    // A tone from the modulator's behavioural model is not among the cases,
    // because that model is not built yet. The ramp and the sine come from
    // the first-order loop above.

    initial begin
        build_taps();
        seed = 20261221;

        // density 0.75 is B = +0.5: code 2^22, first valid at edge 773 (> 768)
        numerator = 3; denominator = 4;
        run_case("density_0.75", DENSITY, 1'b1, 6, 0, 1'b1, 4194304);

        numerator = 1; denominator = 1;
        run_case("all_ones", DENSITY, 1'b0, 3, 0, 1'b1, 8388607);

        numerator = 0; denominator = 1;
        run_case("all_zeros", DENSITY, 1'b1, 3, 0, 1'b1, -8388608);

        // stopped 100 clocks into the frame of output 8
        level_start = -0.9; level_end = 0.9; length = RATIO * 10;
        run_case("ramp_then_reset", RAMP, 1'b0, 5, 100, 1'b0, 0);

        // the new reset comes mid-frame; valid must wait for output 3 again
        amplitude = 0.8; sine_period = 4096;
        run_case("sine_after_reset", SINE, 1'b1, 16, 0, 1'b0, 0);

        run_case("random", RANDOM, 1'b0, 4, 0, 1'b0, 0);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
