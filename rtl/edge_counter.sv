// Divided-clock edge counter

module edge_counter (
    input  logic       div_clk,
    input  logic       clk,
    input  logic       reset_n,
    output logic [4:0] delta
);

    logic [4:0] gray;
    logic [4:0] gray_meta;
    logic [4:0] gray_sync;
    logic [4:0] previous;
    logic [4:0] gray_binary;
    logic [4:0] sync_binary;

    function automatic logic [4:0] to_binary(input logic [4:0] value);
        to_binary[4] = value[4];
        for (int i = 3; i >= 0; i--)
            to_binary[i] = to_binary[i + 1] ^ value[i];
    endfunction

    // count divided edges in Gray code
    assign gray_binary = to_binary(gray) + 5'd1;

    always_ff @(posedge div_clk or negedge reset_n) begin
        if (!reset_n)
            gray <= '0;
        else
            gray <= gray_binary ^ (gray_binary >> 1);
    end

    // Bring the count across with two flip-flops. A Gray code changes one bit
    // per edge, so a sample taken during a change is off by one edge at most.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    // edges seen since the last reference cycle
    assign sync_binary = to_binary(gray_sync);
    assign delta = sync_binary - previous;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            previous <= '0;
        else
            previous <= sync_binary;
    end

endmodule
