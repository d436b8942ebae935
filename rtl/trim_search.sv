// Duty trim search

module trim_search #(
    // edge after a change on which cmp is sampled, and the same for the first
    // trial of each search, which follows det_en rising or a change of sel or mode
    parameter int unsigned READ_EDGE       = 3,
    parameter int unsigned FIRST_READ_EDGE = 4
) (
    input  logic            clk,
    input  logic            reset_n,
    input  logic            start,
    input  logic            abort,
    input  logic            cmp,
    input  logic            write_enable,
    input  logic [2:0]      write_index,
    input  logic [4:0]      write_code,
    output logic [3:0][4:0] balance,
    output logic [3:0][4:0] common,
    output logic [3:0]      trim_half,
    output logic [3:0]      common_half,
    output logic [1:0]      sel,
    output logic            mode,
    output logic            det_en,
    output logic            done,
    output logic            fail
);

    logic       busy;
    logic [2:0] bit_index;
    logic [3:0] wait_count;
    logic       first_trial;
    logic [3:0] last_wait;
    logic [4:0] code;
    logic [4:0] decided;
    logic [4:0] rounded;
    logic       rounding;

    assign code = mode ? common[sel] : balance[sel];
    assign last_wait = first_trial ? 4'(FIRST_READ_EDGE - 1) : 4'(READ_EDGE - 1);

    // The rounding step follows bit 0, where bit_index wraps to 7. The code
    // goes up one unless the half step already trips cmp, and stops at +15.
    assign rounding = (bit_index == 3'd7);
    assign rounded  = (cmp || code == 5'b01111) ? code : code + 5'd1;

    // Keep the trial bit for cmp = 0. The sign bit is inverted because the
    // search runs on the offset-binary form of a two's-complement code.
    always_comb begin
        decided = code;
        decided[bit_index] = (bit_index == 3'd4) ? cmp : !cmp;
        if (bit_index != 3'd0)
            decided[bit_index - 3'd1] = 1'b1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            balance     <= '0;
            common      <= '0;
            trim_half   <= '0;
            common_half <= '0;
            sel         <= 2'd0;
            mode        <= 1'b0;
            det_en      <= 1'b0;
            busy        <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
            bit_index   <= 3'd4;
            wait_count  <= 4'd0;
            first_trial <= 1'b0;
        end else if (abort) begin
            trim_half   <= '0;
            common_half <= '0;
            busy        <= 1'b0;
            det_en      <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else if (start) begin
            // first trial of pair 0 is code 0
            balance[0] <= 5'd0;
            sel        <= 2'd0;
            mode       <= 1'b0;
            det_en     <= 1'b1;
            busy       <= 1'b1;
            done       <= 1'b0;
            fail       <= 1'b0;
            bit_index  <= 3'd4;
            wait_count <= 4'd0;
            first_trial <= 1'b1;
        end else if (busy) begin
            // The detector decides on the edge before the read edge and cmp
            // moves just after it.
            if (wait_count != last_wait) begin
                wait_count <= wait_count + 4'd1;
            end else begin
                wait_count  <= 4'd0;
                first_trial <= rounding;

                if (!rounding) begin
                    // store the decision
                    if (mode)
                        common[sel] <= decided;
                    else
                        balance[sel] <= decided;

                    // after bit 0, add the half step at the final code
                    bit_index <= bit_index - 3'd1;
                    if (bit_index == 3'd0) begin
                        if (mode)
                            common_half[sel] <= 1'b1;
                        else
                            trim_half[sel] <= 1'b1;
                    end
                end else begin
                    // round, and drop the half step
                    if (mode)
                        common[sel] <= rounded;
                    else
                        balance[sel] <= rounded;
                    trim_half   <= '0;
                    common_half <= '0;

                    // flag a balance point that may lie beyond either end
                    if ((code == 5'b10000 && cmp) || (code == 5'b01111 && !cmp))
                        fail <= 1'b1;

                    // step to the common trim, then to the next pair
                    bit_index <= 3'd4;
                    if (!mode) begin
                        mode        <= 1'b1;
                        common[sel] <= 5'd0;
                    end else if (sel != 2'd3) begin
                        mode                <= 1'b0;
                        sel                 <= sel + 2'd1;
                        balance[sel + 2'd1] <= 5'd0;
                    end else begin
                        mode   <= 1'b0;
                        sel    <= 2'd0;
                        det_en <= 1'b0;
                        busy   <= 1'b0;
                        done   <= 1'b1;
                    end
                end
            end
        end else begin
            done <= 1'b0;
            if (write_enable) begin
                if (write_index[2])
                    common[write_index[1:0]] <= write_code;
                else
                    balance[write_index[1:0]] <= write_code;
            end
        end
    end

endmodule
