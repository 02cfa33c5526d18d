// Tree-structured mismatch-shaping encoder

`timescale 1ns / 1ps

`default_nettype none

module switching_block (clk, rst, x, upper_need, lower_need, upper, lower, need);

    parameter integer LAYER = 5;

`include "tree_encoder_params.vh"

    // Declare the ports after the widths, which come from the included parameters
    input  wire                         clk;
    input  wire                         rst;
    input  wire [LAYER:0]               x;
    input  wire signed [NEED_WIDTH-1:0] upper_need;
    input  wire signed [NEED_WIDTH-1:0] lower_need;
    output wire [LAYER-1:0]             upper;
    output wire [LAYER-1:0]             lower;
    output wire signed [NEED_WIDTH-1:0] need;

    reg signed [U1_WIDTH-1:0]    u1;
    reg signed [U2_WIDTH-1:0]    u2;
    reg                          tie;

    reg signed [NEED_WIDTH:0]    share;
    reg signed [DRIVE_WIDTH-1:0] drive;
    reg                          up;
    reg                          tied;
    reg [LAYER-1:0]              half;
    reg signed [U1_WIDTH-1:0]    u1_next;
    reg signed [SUM_WIDTH-1:0]   u2_sum;
    reg signed [U2_WIDTH-1:0]    u2_next;
    reg [LAYER-1:0]              upper_value;
    reg [LAYER-1:0]              lower_value;

    assign upper = upper_value;
    assign lower = lower_value;

    // Offer the parent u1 * u2, or at rest half the larger positive need of the children
    wire signed [NEED_WIDTH-1:0] larger = (upper_need > lower_need) ? upper_need : lower_need;

    assign need = (u1 > 0) ? u2 : (u1 < 0) ? -u2 : (larger > 0) ? larger >>> 1 : 0;

    always @* begin
        // Weigh the children's needs against u2, where s = +1 sends the odd share up when x[1] is 0
        if (x[1])
            share = lower_need - upper_need;
        else
            share = upper_need - lower_need;
        drive = U2_WEIGHT * u2 - NEED_WEIGHT * share;

        // Step u1 back to zero, or drive toward zero, alternating on a tie
        tied = (u1 == 0) && (drive == 0);
        if (u1 != 0)
            up = u1 < 0;
        else
            up = (drive < 0) || (tied && !tie);

        // Split the input
        half = x[LAYER:1];
        if (x[0]) begin
            upper_value = half + up;
            lower_value = half + !up;
        end else begin
            upper_value = half;
            lower_value = half;
        end

        // Integrate the switching sequence and saturate u2
        if (x[0] && u1 != 0)
            u1_next = 0;
        else if (x[0])
            u1_next = up ? 1 : -1;
        else
            u1_next = u1;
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

`include "tree_encoder_params.vh"

    localparam integer BLOCKS = (1 << LAYERS) - 1;

    // Needs of every block in heap order, block b at bits b * NEED_WIDTH upward
    wire [BLOCKS*NEED_WIDTH-1:0] needs;

    genvar level, position;
    generate
        for (level = 0; level < LAYERS; level = level + 1) begin : layer
            for (position = 0; position < (1 << level); position = position + 1) begin : block
                localparam integer BITS = LAYERS - level;
                localparam integer HEAP = (1 << level) - 1 + position;
                wire [BITS:0]                 x;
                wire [BITS-1:0]               upper;
                wire [BITS-1:0]               lower;
                wire signed [NEED_WIDTH-1:0]  upper_need;
                wire signed [NEED_WIDTH-1:0]  lower_need;

                if (level == 0) begin : from_code
                    assign x = code;
                end else if (position % 2 == 0) begin : from_upper
                    assign x = layer[level - 1].block[position / 2].upper;
                end else begin : from_lower
                    assign x = layer[level - 1].block[position / 2].lower;
                end

                if (level == LAYERS - 1) begin : no_children
                    assign upper_need = 0;
                    assign lower_need = 0;
                end else begin : children
                    assign upper_need = needs[(2 * HEAP + 1) * NEED_WIDTH +: NEED_WIDTH];
                    assign lower_need = needs[(2 * HEAP + 2) * NEED_WIDTH +: NEED_WIDTH];
                end

                switching_block #(.LAYER(BITS)) sb (
                    .clk(clk),
                    .rst(rst),
                    .x(x),
                    .upper_need(upper_need),
                    .lower_need(lower_need),
                    .upper(upper),
                    .lower(lower),
                    .need(needs[HEAP * NEED_WIDTH +: NEED_WIDTH])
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
