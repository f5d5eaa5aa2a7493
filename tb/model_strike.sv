// habsram16 model: 15 fC strikes on a cell holding 1 and on a cell holding 0, then every word read

`timescale 1ns / 1ps

module model_strike;

    localparam real PERIOD_NS = 20.0;
    localparam logic [15:0] WORD = 16'h00FF;

    logic        clk = 1'b0;
    logic        cs = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] din = 16'h0000;
    logic [15:0] dout;

    always #(PERIOD_NS / 2) clk = !clk;

    habsram16 memory (
        .clk(clk),
        .cs(cs),
        .we(we),
        .addr(addr),
        .din(din),
        .dout(dout)
    );

    task automatic access(input logic write, input int address, input logic [15:0] word);
        @(negedge clk);
        cs = 1'b1;
        we = write;
        addr = address;
        din = word;
        @(posedge clk);
    endtask

    initial begin
        for (int address = 0; address < 16; address++)
            access(1'b1, address, WORD);
        @(negedge clk);
        cs = 1'b0;

        // word 2 bit 0 holds 1, word 9 bit 12 holds 0
        memory.strike(2, 0, 15.0);
        memory.strike(9, 12, 15.0);

        for (int address = 0; address < 16; address++) begin
            access(1'b0, address, 16'h0000);
            @(negedge clk);
            $display("word %0d = 0x%h", address, dout);
        end
        $finish;
    end

endmodule
