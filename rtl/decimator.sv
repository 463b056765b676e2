// ----------------------------------------------------------------------------
// decimator.sv   sinc3 decimator by 256 of the bitstream
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bs,
    output logic [23:0] code,
    output logic        valid
);
    localparam int W = 26;

    // ------------------------------------------------------------------------
    // Reset release on the rising edge
    // ------------------------------------------------------------------------

    // rst_n may rise at any time, so its release passes two flip-flops

    logic [1:0] release_q;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_q <= 2'b00;
        else        release_q <= {release_q[0], 1'b1};

    assign run_n = release_q[1];

    // ------------------------------------------------------------------------
    // Bitstream on the falling edge
    // ------------------------------------------------------------------------

    // bs changes a few ns after the rising edge of clk, so this one register
    // takes it on the falling edge and the rest work on the rising edge

    logic bs_q;

    always_ff @(negedge clk or negedge run_n)
        if (!run_n) bs_q <= 1'b0;
        else        bs_q <= bs;

    // ------------------------------------------------------------------------
    // Integrators and output phase
    // ------------------------------------------------------------------------

    logic signed [W-1:0] sample, int1, int2, int3;
    logic        [7:0]   phase;
    logic                strobe;

    // +1 for bs = 1, -1 (all ones) for bs = 0. Written as a concatenation:
    // Yosys 0.69's read_verilog -sv made bs_q ? W'(1) : -W'(1) the
    // constant 1 and dropped bs_q, while Icarus simulated it as meant.
    assign sample = {{(W-1){~bs_q}}, 1'b1};

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            int1  <= '0;
            int2  <= '0;
            int3  <= '0;
            phase <= '0;
        end else begin
            int1  <= int1 + sample;
            int2  <= int2 + int1;
            int3  <= int3 + int2;
            phase <= phase + 8'd1;
        end

    // int3 holds the triple sum up to sample r - 3 at rising edge r after
    // the release, so a strobe at phase 2 cuts after samples 256k - 1. The
    // strobe at r = 2 (k = 0) loads the zeros that precede sample 0. The
    // first two outputs hold samples from before the reset, so valid rises
    // with the third, at rising edge 773.
    assign strobe = phase == 8'd2;

    // ------------------------------------------------------------------------
    // Combs at the output rate
    // ------------------------------------------------------------------------

    logic signed [W-1:0] delay1, delay2, delay3;
    logic signed [W-1:0] comb1, comb2, comb3;

    assign comb1 = int3  - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
        end else if (strobe) begin
            delay1 <= int3;
            delay2 <= comb1;
            delay3 <= comb2;
        end

    // ------------------------------------------------------------------------
    // Halving, saturation and valid from the third output
    // ------------------------------------------------------------------------

    // The gain is 256^3 = 2^24, so half the comb output is B·2^23. The
    // datapath may wrap inside, as a CIC filter's does, but the output stays
    // within +-2^24.

    localparam logic signed [W-2:0] CODE_MAX = (1 <<< 23) - 1;
    localparam logic signed [W-2:0] CODE_MIN = -(1 <<< 23);

    logic signed [W-2:0] half;
    logic        [23:0]  saturated;
    logic        [1:0]   outputs;  // strobes since the release, up to 3

    assign half      = comb3[W-1:1];
    assign saturated = half > CODE_MAX ? CODE_MAX[23:0]
                     : half < CODE_MIN ? CODE_MIN[23:0]
                     : half[23:0];

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            outputs <= '0;
            valid   <= 1'b0;
            code    <= '0;
        end else begin
            valid <= strobe && outputs == 2'd3;
            if (strobe && outputs != 2'd3)
                outputs <= outputs + 2'd1;
            if (strobe && outputs == 2'd3)
                code <= saturated;
        end

endmodule
