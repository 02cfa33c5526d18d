// Tree encoder in the modulator loop

`timescale 1ns / 1ps
`default_nettype none

module tree_encoder_loop_tb;

    localparam integer LAYERS = 5;
    localparam integer ELEMENTS = 1 << LAYERS;
    localparam integer HALF = ELEMENTS / 2;

    reg                 clk = 1'b0;
    reg                 rst = 1'b1;
    reg [LAYERS:0]      code = 0;
    wire [ELEMENTS-1:0] d;

    tree_encoder #(.LAYERS(LAYERS)) dut (
        .clk(clk),
        .rst(rst),
        .code(code),
        .d(d)
    );

    reg [8*1024-1:0] weights_name;
    reg [8*1024-1:0] stimulus_name;
    reg [8*1024-1:0] codes_name;
    reg [8*32-1:0]   text;
    reg [8*32-1:0]   echo;
    reg [63:0]       bits;
    reg              found;
    integer weights_file, stimulus_file, codes_file, periods, period, k, count;
    real weights [0:ELEMENTS-1];
    real value, total, level, selected, feedback, first, second, first_next, peak;

    // Run phase 1 while clk is high and phase 2 while it is low
    always #5 clk = !clk;

    // Read one double from a line of 16 lowercase hex digits, or find the end of the file
    task read_double(input integer file, input [8*1024-1:0] name, input integer line, output real result,
                     output reg present);
        begin
            count = $fgets(text, file);
            present = count != 0;
            result = 0.0;
            if (present) begin
                // Print the bits back and require the same line, since %h also reads x, z and _
                bits = 64'd0;
                echo = 0;
                if ($sscanf(text, "%h", bits) == 1)
                    $sformat(echo, "%016h\n", bits);
                if (count != 17 || echo != text || ^bits === 1'bx) begin
                    $display("error: %0s, line %0d: expected 16 lowercase hex digits of a double", name, line);
                    $fatal(1);
                end
                if (bits[62:52] == 11'h7ff) begin
                    $display("error: %0s, line %0d: %h is not a finite number", name, line, bits);
                    $fatal(1);
                end
                result = $bitstoreal(bits);
            end
        end
    endtask

    task open_input(input [8*1024-1:0] name, output integer file);
        begin
            file = $fopen(name, "r");
            if (file == 0) begin
                $display("error: cannot open %0s", name);
                $fatal(1);
            end
        end
    endtask

    initial begin
        // Take the file names and the run length
        if (!$value$plusargs("weights=%s", weights_name) || !$value$plusargs("stimulus=%s", stimulus_name)
                || !$value$plusargs("codes=%s", codes_name) || !$value$plusargs("periods=%d", periods)
                || ^periods === 1'bx || periods < 1) begin
            $display("error: give +weights=FILE +stimulus=FILE +codes=FILE +periods=N");
            $fatal(1);
        end

        // Read the weights and sum them from element 0 up
        open_input(weights_name, weights_file);
        total = 0.0;
        for (k = 0; k < ELEMENTS; k = k + 1) begin
            read_double(weights_file, weights_name, k + 1, value, found);
            if (!found) begin
                $display("error: %0s holds %0d weights, not %0d", weights_name, k, ELEMENTS);
                $fatal(1);
            end
            weights[k] = value;
            total = total + value;
        end
        if ($fgets(text, weights_file) != 0) begin
            $display("error: %0s holds more than %0d weights", weights_name, ELEMENTS);
            $fatal(1);
        end
        $fclose(weights_file);

        // Open the stimulus and the codes
        open_input(stimulus_name, stimulus_file);
        codes_file = $fopen(codes_name, "w");
        if (codes_file == 0) begin
            $display("error: cannot write %0s", codes_name);
            $fatal(1);
        end

        // Start both integrators at zero
        first = 0.0;
        second = 0.0;
        peak = 0.0;
        for (period = 0; period < periods; period = period + 1) begin
            // Quantize at the rising edge of phi1, which at period 0 also resets the encoder
            @(posedge clk);
            level = $floor(second * HALF + 0.5);
            if (level < -HALF)
                level = -HALF;
            if (level > HALF)
                level = HALF;

            // Assign code and rst without blocking, so that the encoder's registers take this edge
            // with the old values, as they would from the quantizer's register
            code <= $rtoi(level) + HALF;
            rst <= 1'b0;

            // Sum the selected weights in phase 2 of the same period
            @(negedge clk);
            $fwrite(codes_file, "%0d\n", code);
            selected = 0.0;
            for (k = 0; k < ELEMENTS; k = k + 1)
                if (d[k])
                    selected = selected + weights[k];
            feedback = (2.0 * selected - total) / ELEMENTS;

            // Integrate with the old first integrator in both updates
            read_double(stimulus_file, stimulus_name, period + 1, value, found);
            if (!found) begin
                $display("error: %0s holds %0d values, not %0d", stimulus_name, period, periods);
                $fatal(1);
            end
            first_next = first + value - feedback;
            second = second + first - 2.0 * feedback;
            first = first_next;
            if (second > peak)
                peak = second;
            if (-second > peak)
                peak = -second;
        end

        // Refuse a stimulus longer than the run
        if ($fgets(text, stimulus_file) != 0) begin
            $display("error: %0s holds more than %0d values", stimulus_name, periods);
            $fatal(1);
        end
        $fclose(stimulus_file);
        $fclose(codes_file);
        $display("second peak = %g", peak);
        $display("periods = %0d", periods);
        $finish;
    end

endmodule

`default_nettype wire
