// Self-checking testbench of gray_to_binary: every code, a random stream, reset and power-down.
`timescale 1ns / 1ps
module gray_to_binary_tb;
    localparam real PERIOD = 2.5;
    localparam real Q_DELAY = 0.45;    // q settles this long after clk rises
    localparam int  RANDOM_CODES = 400;
    localparam int  SEED = 20261222;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic [4:0] gray = '0;
    logic [4:0] code;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    int gated_edges_in_pd = 0;
    int seed = SEED;

    // Codes waiting for the two falling edges that carry them to code
    logic [4:0] expected [$];
    bit         checking = 1'b0;

    gray_to_binary dut (.clk, .rst_n, .pd, .gray, .code);

    always #(PERIOD / 2) clk = ~clk;

    function automatic logic [4:0] gray_of(input logic [4:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [4:0] binary_of(input logic [4:0] value);
        logic [4:0] result;
        result[4] = value[4];
        for (int bit_index = 3; bit_index >= 0; bit_index--)
            result[bit_index] = result[bit_index + 1] ^ value[bit_index];
        return result;
    endfunction

    function automatic int unknown_bits(input logic [4:0] value);
        int count = 0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if ($isunknown(value[bit_index]))
                count++;
        return count;
    endfunction

    // ONE CONVERSION
    // q changes after a rising edge. The Gray register takes it at the next
    // falling edge and the binary register one cycle later, so code is read
    // just after the second falling edge.
    task automatic present(input logic [4:0] value);
        @(posedge clk);
        #(Q_DELAY) gray = value;
        expected.push_back(binary_of(value));
    endtask

    always @(negedge clk) begin
        #0.2;
        if (checking && expected.size() >= 2) begin
            logic [4:0] want;
            want = expected.pop_front();
            checks++;
            if (code !== want) begin
                failures++;
                $display("FAIL at %0.2f ns: gray %b gave code %b, expected %b", $realtime, gray, code, want);
            end
        end
    end

    // RESET AND POWER-DOWN CHECKS
    task automatic check_held(input string phase);
        int unknown;
        unknown = unknown_bits(code);
        unknown_outputs += unknown;
        if (unknown != 0)
            $display("UNKNOWN at %0.2f ns, %s: code %b", $realtime, phase, code);
        else if (code !== 5'b0) begin
            failures++;
            $display("FAIL at %0.2f ns, %s: code %b, expected 00000", $realtime, phase, code);
        end
    endtask

    always @(negedge dut.clk_gated)
        if (pd)
            gated_edges_in_pd++;

    initial begin
        // reset with gray unknown, as q is at power-up
        gray = 'x;
        repeat (3) @(negedge clk);
        #0.2 check_held("in reset");
        rst_n = 1'b1;

        // every code in Gray order, then in binary order
        checking = 1'b1;
        for (int value = 0; value < 32; value++)
            present(gray_of(value[4:0]));
        for (int value = 0; value < 32; value++)
            present(value[4:0]);

        // random stream
        for (int index = 0; index < RANDOM_CODES; index++)
            present($urandom(seed) % 32);
        seed = 0;
        repeat (3) present(5'b10000);
        @(negedge clk);
        #0.3 checking = 1'b0;
        expected.delete();

        // power-down with clk and q still moving
        pd = 1'b1;
        repeat (8) begin
            @(posedge clk);
            #(Q_DELAY) gray = $urandom(seed) % 32;
            @(negedge clk);
            #0.2 check_held("in power-down");
        end

        // wake-up
        @(posedge clk);
        #(Q_DELAY) pd = 1'b0;
        checking = 1'b1;
        for (int index = 0; index < 40; index++)
            present($urandom(seed) % 32);
        repeat (3) @(negedge clk);
        #0.3;

        if (gated_edges_in_pd != 0) begin
            failures++;
            $display("FAIL: %0d falling edges of the gated clock in power-down", gated_edges_in_pd);
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end
endmodule
