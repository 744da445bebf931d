// tb_atten_reg -- self-checking Icarus testbench for atten_reg.
// Its serial timing is orla/conditions.yaml serial_interface's, passed as
// parameters by atten/reg_cells.py (tb_flags: iverilog -P); unset (0), or
// with setup + hold other than the clock period, the bench stops at once:
//   iverilog -g2005 -Ptb_atten_reg.T_CLK=<clock_period_ns> -Ptb_atten_reg.T_SETUP=<data_setup_ns> \
//            -Ptb_atten_reg.T_HOLD=<data_hold_ns> -Ptb_atten_reg.T_EDGE=<edge_ns> \
//            -o tb.vvp tb_atten_reg.v atten_reg.v && vvp tb.vvp
// Prints "serial timing: ..." (the figures it ran with; orla/conformance.py
// compares them with the conditions file), then "PASS: <n> checks" (n = 15)
// or "FAIL: <f> failures in <n> checks" and then stops with $fatal(1) so vvp
// exits non-zero on a failure.
// One check compares gain_sel and all four decoded switch outputs with the
// expected setting; a monitor also fails any output change that is not on a
// rising clk edge with load = 1 or on the reset edge (registered outputs).
`timescale 1ns/1ps
module tb_atten_reg;
    parameter real T_CLK = 0.0;     // clock period (ns)
    parameter real T_SETUP = 0.0;   // sdata/load change this long before the rising clk edge (on the falling one)
    parameter real T_HOLD = 0.0;    // and hold this long after it, until the next falling edge
    parameter real T_EDGE = 0.0;    // the harness's rise and fall time

    // the harness drives these (an edge starts when one changes); the
    // register sees each at its 50 % point, half an edge later
    reg clk = 1'b0, rst_n = 1'b1, sdata = 1'b0, load = 1'b0;
    wire #(T_EDGE / 2) clk_r = clk, rst_n_r = rst_n, sdata_r = sdata, load_r = load;
    wire [1:0] gain_sel;
    wire sw6_on, sw6_off, sw12_on, sw12_off;
    integer checks = 0, failures = 0, k;

    atten_reg dut (.clk(clk_r), .rst_n(rst_n_r), .sdata(sdata_r), .load(load_r),
                   .gain_sel(gain_sel), .sw6_on(sw6_on), .sw6_off(sw6_off),
                   .sw12_on(sw12_on), .sw12_off(sw12_off));

    // --- output-change monitor: only on a load edge or the reset edge
    realtime t_load = -1, t_rst = -1;
    always @(posedge clk_r) if (load_r) t_load = $realtime;
    always @(negedge rst_n_r) t_rst = $realtime;
    always @(gain_sel or sw6_on or sw6_off or sw12_on or sw12_off)
        if ($realtime != t_load && $realtime != t_rst) begin
            failures = failures + 1;
            $display("FAIL t=%0t: outputs changed outside a load/reset edge", $time);
        end

    // --- one clock cycle: data and load change on the falling edge, the
    // rising edge a setup time later, the next falling edge a hold time after it
    task cycle(input d, input l);
        begin
            sdata = d; load = l;
            #(T_SETUP) clk = 1'b1;
            #(T_HOLD) clk = 1'b0;
            load = 1'b0;
        end
    endtask

    task shift_bit(input d); cycle(d, 1'b0); endtask

    task write_word(input [1:0] w);   // MSB first, then the load edge
        begin
            shift_bit(w[1]);
            shift_bit(w[0]);
            cycle(1'b0, 1'b1);
        end
    endtask

    task check(input [1:0] exp, input [8*40-1:0] what);
        begin
            checks = checks + 1;
            if (gain_sel !== exp || sw6_on !== exp[0] || sw6_off !== ~exp[0] ||
                sw12_on !== exp[1] || sw12_off !== ~exp[1]) begin
                failures = failures + 1;
                $display("FAIL t=%0t %0s: expected k=%0d, got gain_sel=%b sw6_on/off=%b%b sw12_on/off=%b%b",
                         $time, what, exp, gain_sel, sw6_on, sw6_off, sw12_on, sw12_off);
            end
        end
    endtask

    reg [1:0] prev;
    initial begin
        $display("serial timing: clock_period_ns=%0g data_setup_ns=%0g data_hold_ns=%0g edge_ns=%0g",
                 T_CLK, T_SETUP, T_HOLD, T_EDGE);
        if (T_CLK <= 0.0 || T_SETUP <= 0.0 || T_HOLD <= 0.0 || T_EDGE <= 0.0 || T_EDGE >= T_SETUP
                || T_EDGE >= T_HOLD || T_SETUP + T_HOLD > T_CLK * 1.000001 || T_SETUP + T_HOLD < T_CLK * 0.999999)
            $fatal(1, "serial timing not set (atten/reg_cells.py tb_flags), or setup + hold not the clock period");
        // reset state (rst_n starts at 1 so the negedge really happens), released
        // half a period in, the first cycle a period in
        #(T_CLK / 10) rst_n = 1'b0;
        #(T_CLK / 10) check(2'd0, "reset state");           // 1
        #(T_CLK * 3 / 10) rst_n = 1'b1;
        #(T_CLK / 2);
        // all four codes, serially; nothing changes before the load edge
        prev = 2'd0;
        for (k = 1; k <= 4; k = k + 1) begin                 // codes 1,2,3,0
            shift_bit(k[1]);
            shift_bit(k[0]);
            check(prev, "after shifting, before load");      // 2,4,6,8
            cycle(1'b0, 1'b1);
            check(k[1:0], "after load");                     // 3,5,7,9
            prev = k[1:0];
        end
        // long shifting without load does not change the outputs
        write_word(2'd2);
        for (k = 0; k < 7; k = k + 1) shift_bit(k[0] ^ k[1]);
        check(2'd2, "7 bits shifted, no load");              // 10
        // extra leading bits: 1 1 0 | 0 1 -> k = 1
        shift_bit(1'b1); shift_bit(1'b1); shift_bit(1'b0);
        write_word(2'd1);
        check(2'd1, "extra leading bits 110");               // 11
        // extra leading bits: 0 0 0 1 0 | 1 1 -> k = 3
        shift_bit(1'b0); shift_bit(1'b0); shift_bit(1'b0); shift_bit(1'b1); shift_bit(1'b0);
        write_word(2'd3);
        check(2'd3, "extra leading bits 00010");             // 12
        // reset mid-operation: asynchronous, while clk is high mid-word;
        // released in the next cycle (clk low), the next write a cycle later
        shift_bit(1'b1);
        sdata = 1'b1; #(T_SETUP) clk = 1'b1; #(T_HOLD * 2 / 5) rst_n = 1'b0;
        #(T_HOLD / 5) check(2'd0, "async reset mid-word");  // 13
        #(T_HOLD * 2 / 5) clk = 1'b0;
        #(T_CLK * 3 / 10) rst_n = 1'b1; #(T_CLK * 7 / 10);
        // reset cleared the shift register too: a bare load gives k = 0
        cycle(1'b0, 1'b1);
        check(2'd0, "load right after reset");               // 14
        // and the register works again after the reset
        write_word(2'd2);
        check(2'd2, "write after reset");                    // 15

        if (failures == 0) begin
            $display("PASS: %0d checks", checks);
            $finish;
        end else begin
            $display("FAIL: %0d failures in %0d checks", failures, checks);
            $fatal(1, "atten_reg testbench failed");
        end
    end
endmodule
