`timescale 1ns/1ps

module boot_controller #(
    parameter GROUPS = 4,
    parameter CLEAR_CYCLES = 2,
    parameter TEST_CYCLES = 2,
    parameter SETTLE_CYCLES = 4,
    parameter GROUP_BITS = $clog2(GROUPS + 1)
) (
    input clk,
    input rst_n,
    input any_flag,
    output reg clear_n,
    output reg [GROUPS-1:0] test,
    output armed,
    output fault,
    output reg [GROUP_BITS-1:0] failed_group
);
    localparam CLEAR = 3'd0;
    localparam CHECK_LOW = 3'd1;
    localparam TEST = 3'd2;
    localparam CHECK_HIGH = 3'd3;
    localparam ARM = 3'd4;
    localparam ARM_SETTLE = 3'd5;
    localparam ARMED = 3'd6;
    localparam FAULT = 3'd7;

    reg [2:0] state;
    reg [GROUP_BITS-1:0] group;
    reg [3:0] count;
    reg flag_meta;
    reg flag_seen;

    // the OR tree is asynchronous to clk
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            flag_meta <= 1'b1;
            flag_seen <= 1'b1;
        end else begin
            flag_meta <= any_flag;
            flag_seen <= flag_meta;
        end

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= CLEAR;
            group <= 0;
            count <= CLEAR_CYCLES - 1;
            clear_n <= 1'b0;
            test <= {GROUPS{1'b0}};
            failed_group <= 0;
        end else begin
            case (state)

                // clear, then check that every flag went low
                CLEAR:
                    if (count == 0) begin
                        clear_n <= 1'b1;
                        count <= SETTLE_CYCLES - 1;
                        state <= CHECK_LOW;
                    end else
                        count <= count - 1'b1;

                CHECK_LOW:
                    if (count != 0)
                        count <= count - 1'b1;
                    else if (flag_seen) begin
                        failed_group <= group == 0 ? GROUPS : group - 1'b1;
                        state <= FAULT;
                    end else if (group == GROUPS) begin
                        clear_n <= 1'b0;
                        count <= CLEAR_CYCLES - 1;
                        state <= ARM;
                    end else begin
                        test[group] <= 1'b1;
                        count <= TEST_CYCLES - 1;
                        state <= TEST;
                    end

                // pulse one group, then check that its flags reached the tree
                TEST:
                    if (count == 0) begin
                        test <= {GROUPS{1'b0}};
                        count <= SETTLE_CYCLES - 1;
                        state <= CHECK_HIGH;
                    end else
                        count <= count - 1'b1;

                CHECK_HIGH:
                    if (count != 0)
                        count <= count - 1'b1;
                    else if (!flag_seen) begin
                        failed_group <= group;
                        state <= FAULT;
                    end else begin
                        group <= group + 1'b1;
                        clear_n <= 1'b0;
                        count <= CLEAR_CYCLES - 1;
                        state <= CLEAR;
                    end

                // the clear that arms the monitor
                ARM:
                    if (count == 0) begin
                        clear_n <= 1'b1;
                        count <= SETTLE_CYCLES - 1;
                        state <= ARM_SETTLE;
                    end else
                        count <= count - 1'b1;

                ARM_SETTLE:
                    if (count == 0)
                        state <= ARMED;
                    else
                        count <= count - 1'b1;

                default:
                    ;
            endcase
        end

    assign armed = state == ARMED;
    assign fault = state == FAULT;
endmodule
