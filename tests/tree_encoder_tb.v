// Tree encoder testbench

`timescale 1ns / 1ps
`default_nettype none

module tree_encoder_tb;

    parameter integer LAYERS = 5;
    localparam integer LINES = 1 << LAYERS;

    reg              clk = 1'b0;
    reg              rst = 1'b1;
    reg [LAYERS:0]   code = 0;
    wire [LINES-1:0] d;

    tree_encoder #(.LAYERS(LAYERS)) dut (
        .clk(clk),
        .rst(rst),
        .code(code),
        .d(d)
    );

    reg [8*1024-1:0] codes_name;
    reg [8*1024-1:0] lines_name;
    reg [8*64-1:0]   word;
    reg [8*1024-1:0] rest;
    integer codes_file, lines_file, status, value, count, cycles, repeat_index, limit;

    task tick;
        begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
        end
    endtask

    initial begin
        // Open the run-length codes and the output, and read the optional cycle limit
        if (!$value$plusargs("codes=%s", codes_name) || !$value$plusargs("lines=%s", lines_name)) begin
            $display("error: give +codes=FILE and +lines=FILE");
            $fatal(1);
        end
        codes_file = $fopen(codes_name, "r");
        if (codes_file == 0) begin
            $display("error: cannot open %0s", codes_name);
            $fatal(1);
        end
        if (!$value$plusargs("limit=%d", limit))
            limit = 0;
        lines_file = $fopen(lines_name, "w");
        if (lines_file == 0) begin
            $display("error: cannot write %0s", lines_name);
            $fatal(1);
        end

        // Reset for two clock edges
        rst = 1'b1;
        tick;
        tick;
        rst = 1'b0;

        // Apply each code for its count of cycles and write the lines before the state edge
        cycles = 0;
        status = $fscanf(codes_file, "%s", word);
        while (status == 1 && (limit == 0 || cycles < limit)) begin
            if (word == "#") begin
                status = $fgets(rest, codes_file);
            end else begin
                // Refuse anything but two decimal numbers, since %d also reads x and z
                status = $sscanf(word, "%d", value);
                if (status == 1)
                    status = $fscanf(codes_file, "%s", word);
                if (status == 1)
                    status = $sscanf(word, "%d", count);
                if (status != 1 || ^value === 1'bx || ^count === 1'bx
                        || value < 0 || value > LINES || count < 1) begin
                    $display("error: %0s: unreadable entry after cycle %0d", codes_name, cycles);
                    $fatal(1);
                end
                if (limit > 0 && count > limit - cycles)
                    count = limit - cycles;
                for (repeat_index = 0; repeat_index < count; repeat_index = repeat_index + 1) begin
                    code = value;
                    #1 $fwrite(lines_file, "%b\n", d);
                    tick;
                    cycles = cycles + 1;
                end
            end
            status = $fscanf(codes_file, "%s", word);
        end

        $fclose(codes_file);
        $fclose(lines_file);
        $display("cycles = %0d", cycles);
        $finish;
    end

endmodule

`default_nettype wire
