`timescale 1ns/1ps

module tamper_monitor #(
    parameter ROWS = 4,
    parameter COLUMNS = 4,
    parameter SENSORS = ROWS * COLUMNS
) (
    input clk,
    input rst_n,
    output alarm_n,
    output armed,
    output fault,
    output [$clog2(SENSORS + 1)-1:0] failed_group
);
    wire clear_n;
    wire [SENSORS-1:0] test;
    wire [SENSORS-1:0] flag;
    wire any_flag = |flag;
    wire [2:0] alarm;
    wire vote;

    // Each sensor is a self-test group of its own, because the controller sees only
    // the OR of the flags and a live sensor would mask a dead one in its group.
    genvar r, c;
    generate
        for (r = 0; r < ROWS; r = r + 1) begin : row
            for (c = 0; c < COLUMNS; c = c + 1) begin : column
                localparam INDEX = r * COLUMNS + c;
                case (INDEX % 3)
                    0: begin : s1
                        (* keep *) flare_sensor_s1 sensor (.TEST(test[INDEX]), .CLR_N(clear_n), .FLAG(flag[INDEX]));
                    end
                    1: begin : s2
                        (* keep *) flare_sensor_s2 sensor (.TEST(test[INDEX]), .CLR_N(clear_n), .FLAG(flag[INDEX]));
                    end
                    default: begin : s3
                        (* keep *) flare_sensor_s3 sensor (.TEST(test[INDEX]), .CLR_N(clear_n), .FLAG(flag[INDEX]));
                    end
                endcase
            end
        end
    endgenerate

    // The OR tree sets the three alarm branches, and every clear of the boot clears them.
    genvar b;
    generate
        for (b = 0; b < 3; b = b + 1) begin : branch
            (* keep *) flare_alarm_1 latch (.SET(any_flag), .CLR_N(clear_n), .Q(alarm[b]));
        end
    endgenerate

    // Kit logic takes the majority of the three latches in place of flare_voter_1, until that
    // cell exists. The latches are cleared during the boot too, so the alarm is held to the
    // consumer until the monitor is armed.
    assign vote = alarm[0] & alarm[1] | alarm[0] & alarm[2] | alarm[1] & alarm[2];
    assign alarm_n = armed & !vote;

    boot_controller #(.GROUPS(SENSORS)) controller (
        .clk(clk),
        .rst_n(rst_n),
        .any_flag(any_flag),
        .clear_n(clear_n),
        .test(test),
        .armed(armed),
        .fault(fault),
        .failed_group(failed_group)
    );
endmodule
