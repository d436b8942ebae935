// EGGTAP logic top

module eggtap_logic (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       div_clk,
    input  logic       cmp,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic       en,
    output logic       preset,
    output logic       pfd_en,
    output logic       rstb,
    output logic [2:0] band,
    output logic [2:0] nsel,
    output logic [4:0] trim0,
    output logic [4:0] trim1,
    output logic [4:0] trim2,
    output logic [4:0] trim3,
    output logic [4:0] common0,
    output logic [4:0] common1,
    output logic [4:0] common2,
    output logic [4:0] common3,
    output logic [3:0] trim_half,
    output logic [3:0] common_half,
    output logic [1:0] sel,
    output logic       mode,
    output logic       det_en
);

    logic [1:0]      reset_sync;
    logic            reset_n;
    logic [4:0]      delta;
    logic [2:0]      state;
    logic            auto_recal;
    logic            band_override_enable;
    logic [2:0]      band_override;
    logic            trim_override;
    logic            start;
    logic            restart;
    logic            trim_write;
    logic [2:0]      trim_index;
    logic [4:0]      trim_code;
    logic            lock;
    logic            loss;
    logic            band_fail;
    logic            lock_fail;
    logic            cal_done;
    logic            window_done;
    logic [7:0]      window_count;
    logic            detector_clear;
    logic            trim_start;
    logic            trim_abort;
    logic            trim_done;
    logic            trim_fail;
    logic [3:0][4:0] balance;
    logic [3:0][4:0] common;

    // assert reset at once, release it on the reference clock
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    edge_counter counter (
        .div_clk (div_clk),
        .clk     (ref_clk),
        .reset_n (reset_n),
        .delta   (delta)
    );

    registers register_block (
        .clk                  (ref_clk),
        .reset_n              (reset_n),
        .addr                 (addr),
        .wdata                (wdata),
        .we                   (we),
        .rdata                (rdata),
        .state                (state),
        .band                 (band),
        .balance              (balance),
        .common               (common),
        .lock                 (lock),
        .cal_done             (cal_done),
        .band_fail            (band_fail),
        .lock_fail            (lock_fail),
        .trim_fail            (trim_fail),
        .loss                 (loss),
        .nsel                 (nsel),
        .auto_recal           (auto_recal),
        .band_override_enable (band_override_enable),
        .band_override        (band_override),
        .trim_override        (trim_override),
        .start                (start),
        .restart              (restart),
        .trim_write           (trim_write),
        .trim_index           (trim_index),
        .trim_code            (trim_code)
    );

    sequencer control (
        .clk                  (ref_clk),
        .reset_n              (reset_n),
        .delta                (delta),
        .auto_recal           (auto_recal),
        .band_override_enable (band_override_enable),
        .band_override        (band_override),
        .trim_override        (trim_override),
        .restart              (restart),
        .start                (start),
        .lock                 (lock),
        .loss                 (loss),
        .trim_done            (trim_done),
        .state                (state),
        .en                   (en),
        .preset               (preset),
        .pfd_en               (pfd_en),
        .rstb                 (rstb),
        .band                 (band),
        .band_fail            (band_fail),
        .lock_fail            (lock_fail),
        .cal_done             (cal_done),
        .window_done          (window_done),
        .window_count         (window_count),
        .detector_clear       (detector_clear),
        .trim_start           (trim_start),
        .trim_abort           (trim_abort)
    );

    lock_detector detector (
        .clk          (ref_clk),
        .reset_n      (reset_n),
        .clear        (detector_clear),
        .window_done  (window_done),
        .window_count (window_count),
        .lock         (lock),
        .loss         (loss)
    );

    trim_search trim (
        .clk          (ref_clk),
        .reset_n      (reset_n),
        .start        (trim_start),
        .abort        (trim_abort),
        .cmp          (cmp),
        .write_enable (trim_write),
        .write_index  (trim_index),
        .write_code   (trim_code),
        .balance      (balance),
        .common       (common),
        .trim_half    (trim_half),
        .common_half  (common_half),
        .sel          (sel),
        .mode         (mode),
        .det_en       (det_en),
        .done         (trim_done),
        .fail         (trim_fail)
    );

    assign trim0   = balance[0];
    assign trim1   = balance[1];
    assign trim2   = balance[2];
    assign trim3   = balance[3];
    assign common0 = common[0];
    assign common1 = common[1];
    assign common2 = common[2];
    assign common3 = common[3];

endmodule
