// Gray-to-binary output stage of the Calgray converter.
module gray_to_binary (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [4:0] gray,  // q4..q0 of the converter
    output logic [4:0] code
);
    logic       clk_gated;
    logic       run_n;
    logic [4:0] gray_held;
    logic [4:0] binary;

    // CLOCK GATE
    // The registers stop in power-down. The kit's cell latches its enable
    // while clk is low, so a falling edge is never cut short.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (~pd),
        .GCLK (clk_gated)
    );

    assign run_n = rst_n & ~pd;

    // GRAY REGISTER
    // q moves about 0.4 to 0.6 ns after clk rises, so the falling edge sits
    // mid-way between two changes. A static register resolves a q left
    // between the rails once, before any XOR fans it out.
    always_ff @(negedge clk_gated or negedge run_n)
        if (!run_n)
            gray_held <= '0;
        else
            gray_held <= gray;

    // XOR CHAIN
    assign binary[4] = gray_held[4];
    for (genvar bit_index = 3; bit_index >= 0; bit_index--) begin : chain
        assign binary[bit_index] = binary[bit_index + 1] ^ gray_held[bit_index];
    end

    // BINARY REGISTER
    // Same edge a whole cycle later, so the chain has a full period.
    always_ff @(negedge clk_gated or negedge run_n)
        if (!run_n)
            code <= '0;
        else
            code <= binary;
endmodule
