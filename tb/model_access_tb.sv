// model_check's read of the model: the time from a read's clk edge to its dout
`timescale 1ns / 1ps

module model_access_tb;

    logic        clk = 0;
    logic        cs = 0;
    logic        we = 0;
    logic [3:0]  addr = 0;
    logic [15:0] din = 0;
    logic [15:0] dout;
    realtime     edge_time;

    habsram16 dut (.*);

    always #10 clk = ~clk;

    initial begin
        #1000 $fatal(1, "model_access_tb: no read finished within 1000 ns");
    end

    // two writes, then two reads whose words differ in every bit
    initial begin
        @(negedge clk) {cs, we, addr, din} = {1'b1, 1'b1, 4'd3, 16'h5555};
        @(negedge clk) {cs, we, addr, din} = {1'b1, 1'b1, 4'd7, 16'hAAAA};
        @(negedge clk) {cs, we, addr} = {1'b1, 1'b0, 4'd3};
        @(negedge clk) {cs, we, addr} = {1'b1, 1'b0, 4'd7};
        @(posedge clk) edge_time = $realtime;
        if (dout !== 16'h5555)
            $fatal(1, "model_access_tb: dout %h before the second read, 5555 expected", dout);
        @(dout);
        if (dout !== 16'hAAAA)
            $fatal(1, "model_access_tb: dout %h, aaaa expected", dout);
        $display("model_access_ns = %0.6f", $realtime - edge_time);
        $finish;
    end

endmodule
