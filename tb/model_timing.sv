// habsram16 model: dout against the read and write edges

`timescale 1ns / 1ps

module model_timing;

    localparam real PERIOD_NS = 20.0;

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

    always @(dout)
        $display("dout 0x%h at %0.3f ns", dout, $realtime);

    task automatic access(input logic write, input int address, input logic [15:0] word);
        @(negedge clk);
        cs = 1'b1;
        we = write;
        addr = address;
        din = word;
        @(posedge clk);
        if (write)
            $display("write word %0d at %0.3f ns", address, $realtime);
        else
            $display("read word %0d at %0.3f ns", address, $realtime);
    endtask

    // reads then writes, one of them to the word just read
    initial begin
        access(1'b1, 5, 16'h1234);
        access(1'b1, 6, 16'hBEEF);
        access(1'b0, 5, 16'h0000);
        access(1'b1, 6, 16'h0F0F);
        access(1'b1, 5, 16'hFFFF);
        access(1'b0, 6, 16'h0000);
        access(1'b1, 6, 16'h0000);
        @(negedge clk);
        cs = 1'b0;
        repeat (2) @(negedge clk);
        $finish;
    end

endmodule
