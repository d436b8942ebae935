// Start-up sequencer and band search

module sequencer (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [4:0] delta,
    input  logic       auto_recal,
    input  logic       band_override_enable,
    input  logic [2:0] band_override,
    input  logic       trim_override,
    input  logic       restart,
    input  logic       start,
    input  logic       lock,
    input  logic       loss,
    input  logic       trim_done,
    output logic [2:0] state,
    output logic       en,
    output logic       preset,
    output logic       pfd_en,
    output logic       rstb,
    output logic [2:0] band,
    output logic       band_fail,
    output logic       lock_fail,
    output logic       cal_done,
    output logic       window_done,
    output logic [7:0] window_count,
    output logic       detector_clear,
    output logic       trim_start,
    output logic       trim_abort
);

    localparam logic [2:0] RESET = 3'd0;
    localparam logic [2:0] BIAS  = 3'd1;
    localparam logic [2:0] BAND  = 3'd2;
    localparam logic [2:0] LOCK  = 3'd3;
    localparam logic [2:0] TRIM  = 3'd4;
    localparam logic [2:0] READY = 3'd5;
    localparam logic [2:0] FAIL  = 3'd6;

    // band counts: target, and the fourth count's limits at the final code
    // The window reaches counts from 43 to 122 at every corner. Both limits sit inside
    // that reach, and the upper one above N = 10 at fast (97), which counts highest.
    localparam logic [7:0] TARGET     = 8'd64;
    localparam logic [7:0] REACH_LOW  = 8'd48;
    localparam logic [7:0] REACH_HIGH = 8'd104;

    logic [7:0] cycles;
    logic [7:0] edges;
    logic [8:0] edge_sum;
    logic [1:0] step;
    logic [5:0] windows;
    logic       retried;
    logic       band_done;
    logic       counting;
    logic       go_band;
    logic       enter_band;
    logic       new_phase;
    logic [2:0] next_state;

    // saturating edge count, shared by the band search and the lock windows
    assign edge_sum = {1'b0, edges} + {4'b0, delta};
    assign window_count = edge_sum[8] ? 8'hff : edge_sum[7:0];

    // Each band count settles for 32 cycles and then counts for 64.
    assign counting = (state != BAND) || (cycles >= 8'd32);
    assign band_done = (state == BAND) && (cycles == 8'd95);
    assign window_done = (state == LOCK || state == TRIM || state == READY) && (cycles == 8'd63);

    // Lock windows run on from LOCK through TRIM and READY
    assign new_phase = enter_band || ((next_state != state) && !(
        (state == LOCK || state == TRIM || state == READY) && (next_state == TRIM || next_state == READY)));

    // restart at BAND
    always_comb begin
        go_band = 1'b0;
        case (state)
            BAND, LOCK:  go_band = restart;
            TRIM, READY: go_band = restart || (loss && auto_recal) || (state == READY && start);
            FAIL:        go_band = restart || start || (auto_recal && !retried);
            default:     go_band = 1'b0;
        endcase
    end

    // A restart in BAND enters it afresh, because N or the override has already changed
    assign enter_band = go_band || (state == BIAS && next_state == BAND);

    // next state
    always_comb begin
        next_state = state;
        if (go_band) begin
            next_state = BAND;
        end else begin
            case (state)
                RESET: next_state = BIAS;
                BIAS:  if (cycles == 8'd255) next_state = BAND;
                BAND:  if (band_done && step == 2'd3)
                           next_state = (window_count >= REACH_LOW && window_count <= REACH_HIGH) ? LOCK : FAIL;
                LOCK:  if (lock) next_state = trim_override ? READY : TRIM;
                       else if (windows == 6'd32) next_state = FAIL;
                TRIM:  if (trim_done) next_state = READY;
                default: next_state = state;
            endcase
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state          <= RESET;
            en             <= 1'b0;
            preset         <= 1'b1;
            pfd_en         <= 1'b0;
            rstb           <= 1'b0;
            band           <= 3'b100;
            band_fail      <= 1'b0;
            lock_fail      <= 1'b0;
            cal_done       <= 1'b0;
            cycles         <= '0;
            edges          <= '0;
            step           <= '0;
            windows        <= '0;
            retried        <= 1'b0;
            detector_clear <= 1'b1;
            trim_start     <= 1'b0;
            trim_abort     <= 1'b0;
        end else begin
            state  <= next_state;
            en     <= 1'b1;
            preset <= !(next_state == LOCK || next_state == TRIM || next_state == READY);
            pfd_en <=  (next_state == LOCK || next_state == TRIM || next_state == READY);
            rstb   <= !(next_state == BIAS);

            trim_start     <= (state == LOCK) && (next_state == TRIM);
            trim_abort     <= (next_state == BAND);
            detector_clear <= (next_state != LOCK && next_state != TRIM && next_state != READY);

            // timer and edge count
            if (new_phase || band_done || window_done) begin
                cycles <= '0;
                edges  <= '0;
            end else begin
                cycles <= cycles + 8'd1;
                if (counting)
                    edges <= window_count;
            end

            if (enter_band) begin
                // enter BAND: clear status, start the search or take the override
                band      <= band_override_enable ? band_override : 3'b100;
                step      <= band_override_enable ? 2'd3 : 2'd0;
                band_fail <= 1'b0;
                lock_fail <= 1'b0;
                cal_done  <= 1'b0;
                if (state != FAIL || restart || start)
                    retried <= 1'b0;
                else
                    retried <= 1'b1;
            end else if (band_done && step != 2'd3) begin
                // A higher code is slower, so keep the trial bit while the count is too high
                band[2'd2 - step] <= (window_count > TARGET);
                if (step != 2'd2)
                    band[2'd1 - step] <= 1'b1;
                step <= step + 2'd1;
            end

            if (state == BAND && next_state == FAIL)
                band_fail <= 1'b1;
            if (state == LOCK && next_state == FAIL)
                lock_fail <= 1'b1;
            if (next_state == READY && state != READY) begin
                cal_done <= 1'b1;
                retried  <= 1'b0;
            end

            // windows spent in LOCK
            if (next_state != LOCK)
                windows <= '0;
            else if (window_done)
                windows <= windows + 6'd1;
        end
    end

endmodule
