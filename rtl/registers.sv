// Register block

module registers (
    input  logic            clk,
    input  logic            reset_n,
    input  logic [3:0]      addr,
    input  logic [7:0]      wdata,
    input  logic            we,
    output logic [7:0]      rdata,
    input  logic [2:0]      state,
    input  logic [2:0]      band,
    input  logic [3:0][4:0] balance,
    input  logic [3:0][4:0] common,
    input  logic            lock,
    input  logic            cal_done,
    input  logic            band_fail,
    input  logic            lock_fail,
    input  logic            trim_fail,
    input  logic            loss,
    output logic [2:0]      nsel,
    output logic            auto_recal,
    output logic            band_override_enable,
    output logic [2:0]      band_override,
    output logic            trim_override,
    output logic            start,
    output logic            restart,
    output logic            trim_write,
    output logic [2:0]      trim_index,
    output logic [4:0]      trim_code
);

    localparam logic [3:0] CONTROL = 4'd0;
    localparam logic [3:0] DIVIDE  = 4'd1;
    localparam logic [3:0] BAND    = 4'd2;
    localparam logic [3:0] STATUS  = 4'd3;
    localparam logic [3:0] STATE   = 4'd4;
    localparam logic [2:0] TRIM    = 3'd4;

    logic loss_of_lock;
    logic bad_write;
    logic is_trim;
    logic accepted;
    logic new_override;
    logic [4:0] trim_value;

    assign is_trim = (addr >= 4'd5) && (addr <= 4'd12);

    // refuse N outside 10 to 16, band codes above 7, trims outside -16 to 15,
    // trims while the search runs and writes to read-only addresses
    assign accepted = (addr == CONTROL || addr == STATUS)
                   || (addr == DIVIDE && wdata >= 8'd10 && wdata <= 8'd16)
                   || (addr == BAND && wdata <= 8'd7)
                   || (is_trim && state != TRIM && (wdata[7:4] == 4'h0 || wdata[7:4] == 4'hf));

    // band override changed by this write
    assign new_override = (addr == CONTROL) ? (wdata[2] != band_override_enable)
                        : (addr == BAND) && band_override_enable && (wdata[2:0] != band_override);

    assign trim_write = we && accepted && is_trim;
    assign trim_index = 3'(addr - 4'd5);
    assign trim_code  = wdata[4:0];
    assign trim_value = trim_index[2] ? common[trim_index[1:0]] : balance[trim_index[1:0]];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            nsel                 <= 3'd6;
            auto_recal           <= 1'b0;
            band_override_enable <= 1'b0;
            band_override        <= 3'd3;
            trim_override        <= 1'b0;
            start                <= 1'b0;
            restart              <= 1'b0;
            loss_of_lock         <= 1'b0;
            bad_write            <= 1'b0;
            rdata                <= '0;
        end else begin
            start   <= 1'b0;
            restart <= 1'b0;

            // write
            if (we && !accepted) begin
                bad_write <= 1'b1;
            end else if (we) begin
                case (addr)
                    CONTROL: begin
                        start                <= wdata[0];
                        auto_recal           <= wdata[1];
                        band_override_enable <= wdata[2];
                        trim_override        <= wdata[3];
                        restart              <= new_override;
                    end
                    DIVIDE: begin
                        nsel    <= 3'(wdata - 8'd10);
                        restart <= (3'(wdata - 8'd10) != nsel);
                    end
                    BAND: begin
                        band_override <= wdata[2:0];
                        restart       <= new_override;
                    end
                    STATUS: begin
                        // write 1 to clear the sticky flags
                        if (wdata[5]) loss_of_lock <= 1'b0;
                        if (wdata[6]) bad_write    <= 1'b0;
                    end
                    default: ;
                endcase
            end

            // a loss in the same cycle as a clear wins
            if (loss)
                loss_of_lock <= 1'b1;

            // read
            case (addr)
                CONTROL: rdata <= {4'b0, trim_override, band_override_enable, auto_recal, 1'b0};
                DIVIDE:  rdata <= 8'(nsel) + 8'd10;
                BAND:    rdata <= {5'b0, band_override};
                STATUS:  rdata <= {1'b0, bad_write, loss_of_lock, trim_fail, lock_fail, band_fail, cal_done, lock};
                STATE:   rdata <= {1'b0, band, 1'b0, state};
                default: rdata <= is_trim ? {{3{trim_value[4]}}, trim_value} : 8'd0;
            endcase
        end
    end

endmodule
