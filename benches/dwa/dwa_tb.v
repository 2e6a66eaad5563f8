// DWA testbench
`timescale 1ns/1ps

module dwa_tb;

    // fs = 3.072 MHz, and the flash's code settles after the rising edge
    localparam real PERIOD = 325.520833;
    localparam real FLASH_DELAY = 20.0;
    localparam integer MAX_SAMPLES = 65536;

    reg        clk = 1'b0;
    reg        rst_n = 1'b0;
    reg  [7:0] code = 8'd0;
    wire [7:0] sel;

    reg  [7:0] codes [0:MAX_SAMPLES-1];
    reg  [8*512-1:0] codes_path, out_path;
    integer samples, out, n;
    real last_rise, last_fall;

    dwa dut (
        .clk(clk),
        .rst_n(rst_n),
        .code(code),
        .sel(sel)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    always @(posedge clk) last_rise = $realtime;
    always @(negedge clk) last_fall = $realtime;

    // log every change of sel after reset
    always @(sel)
        if (rst_n && out)
            $fdisplay(out, "change %.3f %02h", $realtime, sel);

    initial begin
        if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("out=%s", out_path)
                || !$value$plusargs("samples=%d", samples)) begin
            $display("dwa_tb: give +codes=FILE +out=FILE +samples=N");
            $finish_and_return(2);
        end
        if (samples < 1 || samples > MAX_SAMPLES) begin
            $display("dwa_tb: samples must be 1 to %0d", MAX_SAMPLES);
            $finish_and_return(2);
        end
        $readmemh(codes_path, codes, 0, samples - 1);
        out = $fopen(out_path, "w");
        if (!out) begin
            $display("dwa_tb: cannot write %0s", out_path);
            $finish_and_return(2);
        end
        $fdisplay(out, "period %.3f", PERIOD);

        // release reset between two edges
        repeat (2) @(posedge clk);
        #(PERIOD / 4.0) rst_n = 1'b1;

        // apply a code after each sampling edge and read sel just before the next one
        for (n = 0; n < samples; n = n + 1) begin
            @(posedge clk);
            #(FLASH_DELAY) code = codes[n];
            #(PERIOD - FLASH_DELAY - 1.0);
            $fdisplay(out, "sample %0d %.3f %.3f %02h %02h", n, last_rise, last_fall, codes[n], sel);
            if (n % 2000 == 1999)
                $display("dwa_tb: %0d of %0d samples", n + 1, samples);
        end

        $fdisplay(out, "end %0d", samples);
        $fclose(out);
        $display("dwa_tb: wrote %0d samples to %0s", samples, out_path);
        $finish;
    end

endmodule
