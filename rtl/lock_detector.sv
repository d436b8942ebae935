// Lock and loss-of-lock detector

module lock_detector (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       clear,
    input  logic       window_done,
    input  logic [7:0] window_count,
    output logic       lock,
    output logic       loss
);

    localparam logic [7:0] WINDOW = 8'd64;

    logic signed [2:0] difference;
    logic        [1:0] good_windows;
    logic              window_good;
    logic signed [9:0] window_error;
    logic signed [9:0] next_difference;
    logic              in_reach;

    // A window is good at 64 +/- 1 edges, because the divided edge sits on
    // the reference edge that closes it.
    assign window_good = (window_count >= WINDOW - 8'd1) && (window_count <= WINDOW + 8'd1);
    assign window_error = $signed({2'b00, window_count}) - $signed({2'b00, WINDOW});
    assign next_difference = 10'(difference) + window_error;
    assign in_reach = window_good && (next_difference >= -10'sd1) && (next_difference <= 10'sd1);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            difference   <= '0;
            good_windows <= '0;
            lock         <= 1'b0;
            loss         <= 1'b0;
        end else if (clear) begin
            difference   <= '0;
            good_windows <= '0;
            lock         <= 1'b0;
            loss         <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (window_done) begin
                if (in_reach) begin
                    // run the difference on from the first good window
                    difference <= next_difference[2:0];
                    if (good_windows != 2'd3)
                        good_windows <= good_windows + 2'd1;
                    else
                        lock <= 1'b1;
                end else begin
                    // Restart the difference at zero. Lock comes back only
                    // after four windows that hold the new difference.
                    difference   <= '0;
                    good_windows <= '0;
                    lock         <= 1'b0;
                    loss         <= lock;
                end
            end
        end
    end

endmodule
