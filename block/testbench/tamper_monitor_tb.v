`timescale 1ns/1ps

module tamper_monitor_tb;
    reg clk = 1'b0;
    reg rst_n = 1'b0;
    wire alarm_n;
    wire armed;
    wire fault;
    wire [4:0] failed_group;
    reg [8*8-1:0] name;
    reg [2:0] upset;
    integer cycles;

    tamper_monitor dut (
        .clk(clk),
        .rst_n(rst_n),
        .alarm_n(alarm_n),
        .armed(armed),
        .fault(fault),
        .failed_group(failed_group)
    );

    always #5 clk = !clk;

    // A dead sensor's string never carries TEST to its flag, a stuck sensor's
    // flag never clears, one sensor is hit after arming, and an upset sets some
    // of the alarm latches after arming. The netlist keeps the generate scopes
    // in escaped names.
`ifdef GATE
    `define DEAD_TEST dut.\row[2].column[1].s1.sensor .TEST
    `define STUCK_FLAG dut.\row[0].column[2].s3.sensor .FLAG
    `define HIT_FLAG dut.\row[3].column[3].s1.sensor .flag
    `define LATCH_0 dut.\branch[0].latch .state
    `define LATCH_1 dut.\branch[1].latch .state
    `define LATCH_2 dut.\branch[2].latch .state
`else
    `define DEAD_TEST dut.row[2].column[1].s1.sensor.TEST
    `define STUCK_FLAG dut.row[0].column[2].s3.sensor.FLAG
    `define HIT_FLAG dut.row[3].column[3].s1.sensor.flag
    `define LATCH_0 dut.branch[0].latch.state
    `define LATCH_1 dut.branch[1].latch.state
    `define LATCH_2 dut.branch[2].latch.state
`endif

    initial begin
        if (!$value$plusargs("case=%s", name)) begin
            $display("testbench: no +case given");
            $finish;
        end
        if (name == "dead")
            force `DEAD_TEST = 1'b0;
        if (name == "stuck")
            force `STUCK_FLAG = 1'b1;
        if (name == "upset" && !$value$plusargs("latches=%b", upset)) begin
            $display("testbench: no +latches given for an upset");
            $finish;
        end

        // reset, then boot for a bounded count of cycles
        #23 rst_n = 1'b1;
        cycles = 0;
        while (!armed && !fault && cycles < 1000) begin
            @(posedge clk);
            if (!armed && alarm_n) begin
                $display("testbench: alarm released before arming at cycle %0d", cycles);
                $finish;
            end
            cycles = cycles + 1;
        end
        repeat (10) @(posedge clk);

        // a laser hit on one sensor after arming
        if (name == "hit") begin
            #2 `HIT_FLAG = 1'b1;
            repeat (10) @(posedge clk);
        end

        // latches upset after arming, one bit a branch
        if (name == "upset") begin
            #2;
            if (upset[0])
                `LATCH_0 = 1'b1;
            if (upset[1])
                `LATCH_1 = 1'b1;
            if (upset[2])
                `LATCH_2 = 1'b1;
            repeat (10) @(posedge clk);
        end

        $display("result cycles=%0d armed=%b fault=%b failed_group=%0d alarm_n=%b", cycles, armed, fault, failed_group, alarm_n);
        $finish;
    end
endmodule
