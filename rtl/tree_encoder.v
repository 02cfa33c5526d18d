// Tree-structured mismatch-shaping encoder

`timescale 1ns / 1ps

`default_nettype none

module switching_block #(
    parameter integer LAYER = 5
) (
    input  wire             clk,
    input  wire             rst,
    input  wire [LAYER:0]   x,
    output wire [LAYER-1:0] upper,
    output wire [LAYER-1:0] lower
);

`include "tree_encoder_params.vh"

    reg signed [U1_WIDTH-1:0]    u1;
    reg signed [U2_WIDTH-1:0]    u2;
    wire signed [U3_WIDTH-1:0]   u3;
    reg                          tie;

    reg signed [DRIVE_WIDTH-1:0] drive;
    reg                          up;
    reg                          tied;
    reg                          reverse;
    reg [LAYER-1:0]              half;
    reg signed [U1_WIDTH-1:0]    u1_next;
    reg signed [SUM_WIDTH-1:0]   u2_sum;
    reg signed [U2_WIDTH-1:0]    u2_next;
    reg signed [SUM3_WIDTH-1:0]  u3_sum;
    reg signed [U3_WIDTH-1:0]    u3_next;
    reg [LAYER-1:0]              upper_value;
    reg [LAYER-1:0]              lower_value;

    assign upper = upper_value;
    assign lower = lower_value;

    always @* begin
        // Steer u3 + U2_WEIGHT * u2 in layer 1 and u2 above it
        if (LAYER == 1)
            drive = u3 + U2_WEIGHT * u2;
        else
            drive = u2;

        // Step u1 back to zero, or drive toward zero, alternating on a tie
        tied = (u1 == 0) && (drive == 0);
        if (u1 != 0)
            up = u1 < 0;
        else
            up = (drive < 0) || (tied && !tie);

        // Reverse u1 on an even input that leaves room for a step of two
        reverse = !x[0] && (x >= 2) && (x <= (1 << LAYER) - 2)
                  && ((u1 > 0 && u2 >= REVERSAL_THRESHOLD) || (u1 < 0 && u2 <= -REVERSAL_THRESHOLD));

        // Split the input
        half = x[LAYER:1];
        if (x[0]) begin
            upper_value = half + up;
            lower_value = half + !up;
        end else if (reverse && u1 < 0) begin
            upper_value = half + 1'b1;
            lower_value = half - 1'b1;
        end else if (reverse) begin
            upper_value = half - 1'b1;
            lower_value = half + 1'b1;
        end else begin
            upper_value = half;
            lower_value = half;
        end

        // Integrate the switching sequence and saturate u2
        if (x[0] && u1 != 0)
            u1_next = 0;
        else if (x[0])
            u1_next = up ? 1 : -1;
        else if (reverse)
            u1_next = -u1;
        else
            u1_next = u1;
        u2_sum = u2 + u1_next;
        if (u2_sum > U2_LIMIT)
            u2_next = U2_LIMIT;
        else if (u2_sum < -U2_LIMIT)
            u2_next = -U2_LIMIT;
        else
            u2_next = u2_sum;

        // Integrate the new u2 and saturate u3
        u3_sum = u3 + u2_next;
        if (u3_sum > U3_LIMIT)
            u3_next = U3_LIMIT;
        else if (u3_sum < -U3_LIMIT)
            u3_next = -U3_LIMIT;
        else
            u3_next = u3_sum;
    end

    always @(posedge clk) begin
        if (rst) begin
            u1  <= 0;
            u2  <= 0;
            tie <= 1'b0;
        end else begin
            u1 <= u1_next;
            u2 <= u2_next;
            if (x[0] && tied)
                tie <= !tie;
        end
    end

    // Keep u3 in layer 1 only
    generate
        if (LAYER == 1) begin : third
            reg signed [U3_WIDTH-1:0] u3_state;

            assign u3 = u3_state;

            always @(posedge clk) begin
                if (rst)
                    u3_state <= 0;
                else
                    u3_state <= u3_next;
            end
        end else begin : no_third
            assign u3 = 0;
        end
    endgenerate

endmodule

module tree_encoder #(
    parameter integer LAYERS = 5
) (
    input  wire                     clk,
    input  wire                     rst,
    input  wire [LAYERS:0]          code,
    output wire [(1 << LAYERS)-1:0] d
);

    genvar level, position;
    generate
        for (level = 0; level < LAYERS; level = level + 1) begin : layer
            for (position = 0; position < (1 << level); position = position + 1) begin : block
                localparam integer BITS = LAYERS - level;
                wire [BITS:0]   x;
                wire [BITS-1:0] upper;
                wire [BITS-1:0] lower;

                if (level == 0) begin : from_code
                    assign x = code;
                end else if (position % 2 == 0) begin : from_upper
                    assign x = layer[level - 1].block[position / 2].upper;
                end else begin : from_lower
                    assign x = layer[level - 1].block[position / 2].lower;
                end

                switching_block #(.LAYER(BITS)) sb (
                    .clk(clk),
                    .rst(rst),
                    .x(x),
                    .upper(upper),
                    .lower(lower)
                );

                if (level == LAYERS - 1) begin : lines
                    assign d[2 * position] = upper;
                    assign d[2 * position + 1] = lower;
                end
            end
        end
    endgenerate

endmodule

`default_nettype wire
