// March C- controller reset: known outputs from reset with unknown inputs, then a whole test

`timescale 1ns / 1ps

module march_reset;

    localparam real PERIOD_NS = 20.0;
    localparam int CYCLE_LIMIT = 1000;
    localparam int RESET_CYCLES = 3;

    // The outputs are checked this long after each clock edge, once the flops have moved.
    localparam real CHECK_DELAY_NS = 1.0;

    logic        clock = 1'b0;
    logic        inputs_known = 1'b0;
    logic        clk;
    logic        reset_n;
    logic        start;
    logic        start_level = 1'b0;

    logic        done;
    logic        fail;
    logic [3:0]  fail_addr;
    logic [15:0] fail_data;
    logic        mem_cs;
    logic        mem_we;
    logic [3:0]  mem_addr;
    logic [15:0] mem_din;
    logic [15:0] mem_dout;
    logic [15:0] macro_dout;

    always #(PERIOD_NS / 2) clock = !clock;

    // every input but reset_n unknown until inputs_known
    assign clk = inputs_known ? clock : 1'bx;
    assign start = inputs_known ? start_level : 1'bx;
    assign mem_dout = inputs_known ? macro_dout : 16'hxxxx;

    march_controller controller (
        .clk(clk),
        .reset_n(reset_n),
        .start(start),
        .done(done),
        .fail(fail),
        .fail_addr(fail_addr),
        .fail_data(fail_data),
        .mem_cs(mem_cs),
        .mem_we(mem_we),
        .mem_addr(mem_addr),
        .mem_din(mem_din),
        .mem_dout(mem_dout)
    );

    habsram16 memory (
        .clk(clk),
        .cs(mem_cs),
        .we(mem_we),
        .addr(mem_addr),
        .din(mem_din),
        .dout(macro_dout)
    );

    // Unknown outputs are gathered over a cycle, so that an output counts once a cycle.
    int unknown_outputs = 0;
    int checks = 0;
    logic [7:0] unknown_in_cycle = 8'd0;

    task automatic check_outputs(input string moment);
        logic [7:0] unknown;
        string names;

        unknown = {^done === 1'bx, ^fail === 1'bx, ^fail_addr === 1'bx, ^fail_data === 1'bx,
                   ^mem_cs === 1'bx, ^mem_we === 1'bx, ^mem_addr === 1'bx, ^mem_din === 1'bx};
        checks++;
        if (unknown != 8'd0) begin
            names = "";
            if (unknown[7]) names = {names, " done"};
            if (unknown[6]) names = {names, " fail"};
            if (unknown[5]) names = {names, " fail_addr"};
            if (unknown[4]) names = {names, " fail_data"};
            if (unknown[3]) names = {names, " mem_cs"};
            if (unknown[2]) names = {names, " mem_we"};
            if (unknown[1]) names = {names, " mem_addr"};
            if (unknown[0]) names = {names, " mem_din"};
            $display("unknown at %s:%s", moment, names);
        end
        unknown_in_cycle |= unknown;
    endtask

    task automatic end_cycle();
        unknown_outputs += $countones(unknown_in_cycle);
        unknown_in_cycle = 8'd0;
    endtask

    // every clock edge from the release of the unknown inputs to done
    bit checking = 1'b0;
    int cycle = 0;

    always @(posedge clk) begin
        if (checking) begin
            end_cycle();
            cycle++;
            #(CHECK_DELAY_NS);
            check_outputs($sformatf("cycle %0d rising edge", cycle));
        end
    end

    always @(negedge clk) begin
        if (checking) begin
            #(CHECK_DELAY_NS);
            check_outputs($sformatf("cycle %0d falling edge", cycle));
        end
    end

    initial begin
        // reset with every other input unknown
        #1 reset_n = 1'b0;
        #(PERIOD_NS);
        check_outputs("reset with unknown inputs");
        end_cycle();

        // known inputs, reset held, then released between edges
        @(negedge clock);
        inputs_known = 1'b1;
        checking = 1'b1;
        repeat (RESET_CYCLES) @(negedge clk);
        reset_n = 1'b1;

        // a whole test through the model
        @(negedge clk);
        start_level = 1'b1;
        @(negedge clk);
        start_level = 1'b0;
        repeat (CYCLE_LIMIT) begin
            @(negedge clk);
            if (done === 1'b1)
                break;
        end
        if (done !== 1'b1)
            $fatal(1, "march_reset: no done within %0d cycles of start", CYCLE_LIMIT);

        // one more cycle with done high
        @(posedge clk);
        @(negedge clk);
        #(2 * CHECK_DELAY_NS);
        checking = 1'b0;
        end_cycle();

        if (fail === 1'b0)
            $display("test passed after %0d cycles, %0d output checks", cycle, checks);
        else
            $display("test failed after %0d cycles, %0d output checks", cycle, checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
