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

    reg signed [U1_WIDTH-1:0]  u1;
    reg signed [U2_WIDTH-1:0]  u2;
    reg                        tie;

    reg                        up;
    reg                        tied;
    reg signed [U1_WIDTH-1:0]  u1_next;
    reg signed [SUM_WIDTH-1:0] u2_sum;
    reg signed [U2_WIDTH-1:0]  u2_next;
    reg [LAYER-1:0]            upper_value;
    reg [LAYER-1:0]            lower_value;

    assign upper = upper_value;
    assign lower = lower_value;

    always @* begin
        // Step u1 back to zero, or drive u2 toward zero, alternating on a tie
        tied = (u1 == 0) && (u2 == 0);
        if (u1 != 0)
            up = u1 < 0;
        else
            up = (u2 < 0) || (tied && !tie);

        // Split the input
        upper_value = x[LAYER:1] + (x[0] && up);
        lower_value = x[LAYER:1] + (x[0] && !up);

        // Integrate the switching sequence and saturate u2
        if (!x[0])
            u1_next = u1;
        else if (u1 != 0)
            u1_next = 0;
        else
            u1_next = up ? 1 : -1;
        u2_sum = u2 + u1_next;
        if (u2_sum > U2_LIMIT)
            u2_next = U2_LIMIT;
        else if (u2_sum < -U2_LIMIT)
            u2_next = -U2_LIMIT;
        else
            u2_next = u2_sum;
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
