// DWA pointer logic

module dwa (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [7:0] code,
    output reg  [7:0] sel
);

    reg  [2:0] pointer;
    wire [3:0] count;
    wire [7:0] block;
    wire [15:0] doubled;

    // count the ones, so a bubble in the code still counts
    assign count = code[0] + code[1] + code[2] + code[3]
                 + code[4] + code[5] + code[6] + code[7];

    // count units from unit 0, then rotate them to the pointer
    assign block   = (9'd1 << count) - 9'd1;
    assign doubled = {block, block} << pointer;

    // take the code in the middle of the flash's valid window
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pointer <= 3'd0;
            sel     <= 8'd0;
        end else begin
            pointer <= pointer + count[2:0];
            sel     <= doubled[15:8];
        end
    end

endmodule
