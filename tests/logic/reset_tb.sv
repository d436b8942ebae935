// Reset test of the logic
`timescale 1ns / 1ps

module reset_tb;

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       div_clk;
    logic       cmp;
    logic [3:0] addr;
    logic [7:0] wdata;
    logic       we;
    logic [7:0] rdata;
    logic       en, preset, pfd_en, rstb, mode, det_en;
    logic [2:0] band, nsel;
    logic [4:0] trim0, trim1, trim2, trim3, common0, common1, common2, common3;
    logic [3:0] trim_half, common_half;
    logic [1:0] sel;

    int unsigned unknown_outputs = 0;
    int unsigned samples = 0;
    bit          checking = 1'b0;
    int          seed = 7;

    eggtap_logic dut (.*);

    logic [82:0] outputs;
    assign outputs = {rdata, en, preset, pfd_en, rstb, band, nsel, trim0, trim1, trim2, trim3,
                      common0, common1, common2, common3, trim_half, common_half, sel, mode, det_en};

    // 50 MHz reference and a divided clock a little off it
    always #10 ref_clk = !ref_clk;

    initial begin
        div_clk = 1'bx;
        #3;
        forever begin
            div_clk = 1'b1;
            #10.02;
            div_clk = 1'b0;
            #10.02;
        end
    end

    // count unknown bits on both reference edges once reset has been asserted
    always @(ref_clk) begin
        if (checking) begin
            #1;
            samples++;
            if ($isunknown(outputs)) begin
                unknown_outputs++;
                if (unknown_outputs <= 10)
                    $display("reset_tb: unknown output at %t: %b", $realtime, outputs);
            end
        end
    end

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        addr  = address;
        wdata = data;
        we    = 1'b1;
        @(negedge ref_clk);
        we    = 1'b0;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // inputs unknown until reset is asserted
        {rst_n, cmp, addr, wdata, we} = 'x;
        #25;
        rst_n = 1'b0;
        checking = 1'b1;
        {cmp, addr, wdata, we} = '0;
        #95;
        rst_n = 1'b1;
        $display("reset_tb: reset released at %t", $realtime);

        // random cmp and register traffic through the whole sequence
        fork
            begin
                repeat (30000) begin
                    #($urandom(seed) % 37 + 1);
                    cmp = $urandom % 2;
                end
            end
            begin
                repeat (3000) @(negedge ref_clk);
                $display("reset_tb: state %0d after 3000 cycles, starting register writes", dut.state);
                repeat (40) begin
                    repeat ($urandom % 200 + 20) @(negedge ref_clk);
                    write_register($urandom % 16, $urandom % 256);
                end
                $display("reset_tb: state %0d after the writes, reset again", dut.state);
                #7.3 rst_n = 1'b0;
                #33 rst_n = 1'b1;
                repeat (2000) @(negedge ref_clk);
            end
        join_any
        $display("reset_tb: %0d samples, final state %0d", samples, dut.state);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
