// ----------------------------------------------------------------------------
// decimator_reset.sv   unknown output bits of the decimator after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module decimator_reset;

    localparam real PERIOD = 1000.0;   // ns, 1 MHz
    localparam int  WIDTH  = 25;       // code[23:0] and valid

    logic        clk = 1'b0;
    logic        run_clock = 1'b0;
    logic        rst_n = 1'b1;
    logic        bs = 1'bx;
    logic [23:0] code;
    logic        valid;

    decimator dut (
        .clk   (clk),
        .rst_n (rst_n),
        .bs    (bs),
        .code  (code),
        .valid (valid)
    );

    always #(PERIOD / 2) if (run_clock) clk = ~clk;

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------

    logic [WIDTH-1:0] unknown = '0;
    int               reads = 0;
    bit               armed = 1'b0;

    task automatic read_outputs;
        logic [WIDTH-1:0] bits;
        bits = {valid, code};
        reads++;
        for (int i = 0; i < WIDTH; i++)
            if ($isunknown(bits[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                if (i == WIDTH - 1) $display("unknown: valid (%b) at %0t ns", bits[i], $time);
                else                $display("unknown: code[%0d] (%b) at %0t ns", i, bits[i], $time);
            end
    endtask

    always @(clk or rst_n)
        if (armed) #1.0 read_outputs();

    // ------------------------------------------------------------------------
    // Bitstream: a first-order sigma-delta pattern of density 5/8
    // ------------------------------------------------------------------------

    int accumulator = 0;

    always @(posedge clk)
        if (rst_n === 1'b1) begin
            #5.0;
            accumulator += 5;
            bs = accumulator >= 8;
            if (bs) accumulator -= 8;
        end else begin
            #5.0 bs = 1'bx;
        end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        int count;

        #100.0 rst_n = 1'b0;
        armed = 1'b1;
        // clk stopped: the reset alone must clear the outputs
        repeat (50) #100.0 read_outputs();

        run_clock = 1'b1;
        repeat (10) @(posedge clk);
        #250.0 rst_n = 1'b1;
        repeat (1100) @(posedge clk);

        // a second reset 300 ns after a rising edge, in mid-frame
        #300.0 rst_n = 1'b0;
        repeat (5) @(posedge clk);
        #700.0 rst_n = 1'b1;
        repeat (300) @(posedge clk);
        #2.0;

        count = 0;
        for (int i = 0; i < WIDTH; i++)
            count += unknown[i];
        $display("reads: %0d", reads);
        $display("unknown_bits = %0d", count);
        $finish(0);
    end

endmodule
