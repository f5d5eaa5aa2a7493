// March C- controller against a behavioural March C- on a second model, one fault at a time

`timescale 1ns / 1ps

module march_bench;

    localparam real PERIOD_NS = 20.0;
    localparam int CYCLE_LIMIT = 1000;
    localparam int WORDS = 16;

    // The fault process acts this long after each edge, after the model's write. A read takes
    // its word at the edge, so the fault reaches the next access.
    localparam real FAULT_DELAY_NS = 1.0;

    // The reference reads dout this long after the edge, past the 5 ns access.
    localparam real READ_DELAY_NS = 9.0;

    localparam int CLEAN = 0;
    localparam int STUCK = 1;
    localparam int TRANSITION = 2;
    localparam int INVERSION = 3;
    localparam int IDEMPOTENT = 4;
    localparam int STRIKE = 5;
    localparam int STUCK_OPEN = 6;
    localparam int DECODER_REMAP = 7;
    localparam int DECODER_DOUBLE = 8;

    localparam int CONTROLLER = 0;
    localparam int REFERENCE = 1;

    logic clk = 1'b0;
    logic reset_n;
    logic start = 1'b0;

    always #(PERIOD_NS / 2) clk = !clk;

    // fault under test
    int    fault_kind;
    string fault_name;
    int    victim_word;
    int    victim_bit;
    int    aggressor_word;
    int    aggressor_bit;
    logic  fault_value;
    logic  fault_rising;
    int    strike_after;
    real   strike_charge;

    // controller and its macro
    logic        done;
    logic        fail;
    logic [3:0]  fail_addr;
    logic [15:0] fail_data;
    logic        dut_cs;
    logic        dut_we;
    logic [3:0]  dut_addr;
    logic [15:0] dut_din;
    logic [15:0] dut_dout;

    march_controller controller (
        .clk(clk),
        .reset_n(reset_n),
        .start(start),
        .done(done),
        .fail(fail),
        .fail_addr(fail_addr),
        .fail_data(fail_data),
        .mem_cs(dut_cs),
        .mem_we(dut_we),
        .mem_addr(dut_addr),
        .mem_din(dut_din),
        .mem_dout(dut_dout)
    );

    // Decoder and read faults act on the macro's pins. A read of the stuck-open word leaves cs
    // low at the macro, so dout keeps the last word read, and the remapped address selects the
    // victim's word in place of its own.
    logic        dut_memory_cs;
    logic [3:0]  dut_memory_addr;

    assign dut_memory_cs = fault_kind == STUCK_OPEN && dut_we === 1'b0 && dut_addr == victim_word
                           ? 1'b0 : dut_cs;
    assign dut_memory_addr = fault_kind == DECODER_REMAP && dut_addr == aggressor_word
                             ? victim_word[3:0] : dut_addr;

    habsram16 dut_memory (
        .clk(clk),
        .cs(dut_memory_cs),
        .we(dut_we),
        .addr(dut_memory_addr),
        .din(dut_din),
        .dout(dut_dout)
    );

    // reference's macro
    logic        ref_cs = 1'b0;
    logic        ref_we = 1'b0;
    logic [3:0]  ref_addr = 4'd0;
    logic [15:0] ref_din = 16'h0000;
    logic [15:0] ref_dout;

    logic        ref_memory_cs;
    logic [3:0]  ref_memory_addr;

    assign ref_memory_cs = fault_kind == STUCK_OPEN && ref_we === 1'b0 && ref_addr == victim_word
                           ? 1'b0 : ref_cs;
    assign ref_memory_addr = fault_kind == DECODER_REMAP && ref_addr == aggressor_word
                             ? victim_word[3:0] : ref_addr;

    habsram16 ref_memory (
        .clk(clk),
        .cs(ref_memory_cs),
        .we(ref_we),
        .addr(ref_memory_addr),
        .din(ref_din),
        .dout(ref_dout)
    );

    // fault state of each side
    int    operations [2];
    logic  previous_level [2];
    bit    struck [2];
    bit    aggressor_written [2];
    logic [15:0] written_word [2];

    function automatic logic [15:0] read_word(input int side, input int address);
        if (side == CONTROLLER)
            return dut_memory.memory[address];
        return ref_memory.memory[address];
    endfunction

    task automatic write_word(input int side, input int address, input logic [15:0] value);
        if (side == CONTROLLER)
            dut_memory.memory[address] = value;
        else
            ref_memory.memory[address] = value;
    endtask

    task automatic apply_fault(input int side);
        logic [15:0] victim;
        logic [15:0] aggressor;
        logic        level;

        victim = read_word(side, victim_word);
        level = victim[victim_bit];

        if (fault_kind == STUCK) begin
            victim[victim_bit] = fault_value;
            write_word(side, victim_word, victim);

        // the failing transition leaves the cell as it was
        end else if (fault_kind == TRANSITION) begin
            if (previous_level[side] === !fault_rising && level === fault_rising) begin
                victim[victim_bit] = !fault_rising;
                write_word(side, victim_word, victim);
            end
            previous_level[side] = victim[victim_bit];

        // the aggressor's transition inverts or forces the victim
        end else if (fault_kind == INVERSION || fault_kind == IDEMPOTENT) begin
            aggressor = read_word(side, aggressor_word);
            level = aggressor[aggressor_bit];
            if (previous_level[side] === !fault_rising && level === fault_rising) begin
                victim[victim_bit] = fault_kind == INVERSION ? !victim[victim_bit] : fault_value;
                write_word(side, victim_word, victim);
            end
            previous_level[side] = level;

        // the aggressor's write lands in the victim's word as well
        end else if (fault_kind == DECODER_DOUBLE && aggressor_written[side]) begin
            write_word(side, victim_word, written_word[side]);

        end else if (fault_kind == STRIKE && !struck[side] && operations[side] == strike_after) begin
            if (side == CONTROLLER)
                dut_memory.strike(victim_word, victim_bit, strike_charge);
            else
                ref_memory.strike(victim_word, victim_bit, strike_charge);
            struck[side] = 1'b1;
        end
    endtask

    // Operations are counted at the macro pins, so that a strike lands at the same point of
    // the test on both sides whatever the controller's start latency.
    always @(posedge clk) begin
        if (dut_cs === 1'b1)
            operations[CONTROLLER]++;
        if (ref_cs === 1'b1)
            operations[REFERENCE]++;
        aggressor_written[CONTROLLER] = dut_cs === 1'b1 && dut_we === 1'b1 && dut_addr == aggressor_word;
        aggressor_written[REFERENCE] = ref_cs === 1'b1 && ref_we === 1'b1 && ref_addr == aggressor_word;
        written_word[CONTROLLER] = dut_din;
        written_word[REFERENCE] = ref_din;
        #(FAULT_DELAY_NS);
        apply_fault(CONTROLLER);
        apply_fault(REFERENCE);
    end

    // Unknown bits on the controller's outputs, or in a word that it reads, would pass its
    // compare unseen, so each case counts the edges that carry them.
    int unknown_edges = 0;
    logic read_pending = 1'b0;

    always @(posedge clk) begin
        if (reset_n === 1'b1) begin
            if (^{done, fail, fail_addr, fail_data, dut_cs, dut_we, dut_addr, dut_din} === 1'bx
                    || read_pending && ^dut_dout === 1'bx)
                unknown_edges++;
        end
        read_pending = dut_cs === 1'b1 && dut_we === 1'b0;
    end

    // behavioural March C-
    bit          reference_fail;
    logic [3:0]  reference_addr;
    logic [15:0] reference_data;

    task automatic reference_access(input logic write, input int address, input logic [15:0] word);
        @(negedge clk);
        ref_cs = 1'b1;
        ref_we = write;
        ref_addr = address;
        ref_din = word;
        @(posedge clk);
        if (!write) begin
            #(READ_DELAY_NS);
            if (ref_dout !== word && !reference_fail) begin
                reference_fail = 1'b1;
                reference_addr = address;
                reference_data = ref_dout;
            end
        end
    endtask

    // odd words take the complement of the background
    function automatic logic [15:0] pattern(input logic [15:0] background, input int address);
        if (address % 2 == 1)
            return ~background;
        return background;
    endfunction

    task automatic reference_march();
        logic [15:0] backgrounds [3];
        logic [15:0] background;

        backgrounds[0] = 16'h0000;
        backgrounds[1] = 16'hAAAA;
        backgrounds[2] = 16'h5555;
        reference_fail = 1'b0;
        reference_addr = 4'd0;
        reference_data = 16'h0000;

        for (int pass = 0; pass < 3; pass++) begin
            background = backgrounds[pass];

            // up w0
            for (int address = 0; address < WORDS; address++)
                reference_access(1'b1, address, pattern(background, address));

            // up r0 w1
            for (int address = 0; address < WORDS; address++) begin
                reference_access(1'b0, address, pattern(background, address));
                reference_access(1'b1, address, ~pattern(background, address));
            end

            // up r1 w0
            for (int address = 0; address < WORDS; address++) begin
                reference_access(1'b0, address, ~pattern(background, address));
                reference_access(1'b1, address, pattern(background, address));
            end

            // down r0 w1
            for (int address = WORDS - 1; address >= 0; address--) begin
                reference_access(1'b0, address, pattern(background, address));
                reference_access(1'b1, address, ~pattern(background, address));
            end

            // down r1 w0
            for (int address = WORDS - 1; address >= 0; address--) begin
                reference_access(1'b0, address, ~pattern(background, address));
                reference_access(1'b1, address, pattern(background, address));
            end

            // up r0
            for (int address = 0; address < WORDS; address++)
                reference_access(1'b0, address, pattern(background, address));
        end

        @(negedge clk);
        ref_cs = 1'b0;
        ref_we = 1'b0;
    endtask

    // controller run
    task automatic run_controller(output bit finished, output bit port_idle, output bit held);
        int cycles;
        logic [20:0] verdict_at_done;

        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles = 0;
        while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(negedge clk);
            cycles++;
        end
        finished = done === 1'b1;
        port_idle = dut_cs === 1'b0;

        // the verdict must not move while done stays high
        verdict_at_done = {fail, fail_addr, fail_data};
        repeat (2) @(negedge clk);
        held = done === 1'b1 && {fail, fail_addr, fail_data} === verdict_at_done && dut_cs === 1'b0;
    endtask

    // one case
    int failures = 0;
    int found = 0;
    int missed = 0;
    string missed_names = "";

    function automatic string verdict(input logic failed, input logic [3:0] address, input logic [15:0] data);
        if (failed === 1'b0)
            return "pass";
        if (failed === 1'b1)
            return $sformatf("fail at word %0d data 0x%h", address, data);
        return "unknown";
    endfunction

    function automatic string direction(input logic rising);
        if (rising)
            return "up";
        return "down";
    endfunction

    task automatic run_case();
        bit    finished;
        bit    port_idle;
        bit    held;
        bit    agree;
        string reference_text;
        string controller_text;

        for (int address = 0; address < WORDS; address++) begin
            write_word(CONTROLLER, address, 'x);
            write_word(REFERENCE, address, 'x);
        end
        // dout starts each case at one word on both sides, which a stuck-open read at the
        // test's first read then returns to both
        dut_memory.dout = 16'h0000;
        ref_memory.dout = 16'h0000;
        unknown_edges = 0;
        foreach (operations[side]) begin
            operations[side] = 0;
            previous_level[side] = 1'bx;
            struck[side] = 1'b0;
        end

        reference_march();
        run_controller(finished, port_idle, held);

        reference_text = verdict(reference_fail, reference_addr, reference_data);
        if (!finished)
            controller_text = $sformatf("no done within %0d cycles", CYCLE_LIMIT);
        else if (!port_idle)
            controller_text = $sformatf("%s with mem_cs high at done", verdict(fail, fail_addr, fail_data));
        else if (!held)
            controller_text = $sformatf("%s, then done or the verdict moved", verdict(fail, fail_addr, fail_data));
        else if (unknown_edges != 0)
            controller_text = $sformatf("%s with unknown bits at %0d edges",
                                        verdict(fail, fail_addr, fail_data), unknown_edges);
        else if (operations[CONTROLLER] != operations[REFERENCE])
            controller_text = $sformatf("%s after %0d operations, the reference made %0d",
                                        verdict(fail, fail_addr, fail_data),
                                        operations[CONTROLLER], operations[REFERENCE]);
        else
            controller_text = verdict(fail, fail_addr, fail_data);
        agree = controller_text == reference_text;

        if (fault_kind == CLEAN) begin
            if (reference_fail)
                reference_text = {reference_text, " (the reference fails a clean macro)"};
            agree = agree && !reference_fail;
        end else if (reference_fail) begin
            found++;
        end else begin
            missed++;
            if (missed_names == "")
                missed_names = fault_name;
            else
                missed_names = {missed_names, ", ", fault_name};
            reference_text = {reference_text, " (listed miss)"};
        end
        if (!agree)
            failures++;

        if (agree)
            $display("fault %s: reference %s, controller %s, agree", fault_name, reference_text, controller_text);
        else
            $display("fault %s: reference %s, controller %s, disagree", fault_name, reference_text, controller_text);
    endtask

    // case set-up
    task automatic clean_case();
        fault_kind = CLEAN;
        fault_name = "clean";
        victim_word = 0;
        victim_bit = 0;
        run_case();
    endtask

    task automatic stuck_case(input int word, input int position, input logic value);
        fault_kind = STUCK;
        fault_name = $sformatf("stuck_at_%0d_w%0d_b%0d", value, word, position);
        victim_word = word;
        victim_bit = position;
        fault_value = value;
        run_case();
    endtask

    task automatic transition_case(input int word, input int position, input logic rising);
        fault_kind = TRANSITION;
        fault_name = $sformatf("transition_%s_w%0d_b%0d", direction(rising), word, position);
        victim_word = word;
        victim_bit = position;
        fault_rising = rising;
        run_case();
    endtask

    task automatic coupling_case(input int kind, input logic rising, input logic value,
                                 input int from_word, input int from_bit,
                                 input int to_word, input int to_bit);
        fault_kind = kind;
        if (kind == INVERSION)
            fault_name = $sformatf("inversion_%s", direction(rising));
        else
            fault_name = $sformatf("idempotent_%s_%0d", direction(rising), value);
        fault_name = $sformatf("%s_w%0d_b%0d_to_w%0d_b%0d", fault_name, from_word, from_bit, to_word, to_bit);
        fault_rising = rising;
        fault_value = value;
        aggressor_word = from_word;
        aggressor_bit = from_bit;
        victim_word = to_word;
        victim_bit = to_bit;
        run_case();
    endtask

    task automatic strike_case(input int word, input int position, input int after, input real charge);
        fault_kind = STRIKE;
        fault_name = $sformatf("strike_%0.0ffC_w%0d_b%0d_after_%0d", charge, word, position, after);
        victim_word = word;
        victim_bit = position;
        strike_after = after;
        strike_charge = charge;
        run_case();
    endtask

    task automatic stuck_open_case(input int word);
        fault_kind = STUCK_OPEN;
        fault_name = $sformatf("stuck_open_w%0d", word);
        victim_word = word;
        victim_bit = 0;
        run_case();
    endtask

    task automatic decoder_case(input int kind, input int address, input int word);
        fault_kind = kind;
        if (kind == DECODER_REMAP)
            fault_name = $sformatf("decoder_a%0d_reaches_w%0d", address, word);
        else
            fault_name = $sformatf("decoder_a%0d_also_writes_w%0d", address, word);
        aggressor_word = address;
        victim_word = word;
        victim_bit = 0;
        run_case();
    endtask

    initial begin
        #1 reset_n = 1'b0;
        repeat (3) @(negedge clk);
        reset_n = 1'b1;

        clean_case();

        // stuck-at
        stuck_case(0, 0, 1'b0);
        stuck_case(9, 13, 1'b0);
        stuck_case(15, 15, 1'b1);
        stuck_case(4, 6, 1'b1);

        // transition, the named transition fails
        transition_case(3, 2, 1'b1);
        transition_case(12, 11, 1'b1);
        transition_case(7, 8, 1'b0);
        transition_case(14, 1, 1'b0);

        // inversion coupling between words, aggressor below and above the victim
        coupling_case(INVERSION, 1'b1, 1'b0, 2, 5, 10, 5);
        coupling_case(INVERSION, 1'b1, 1'b0, 13, 3, 6, 12);
        coupling_case(INVERSION, 1'b0, 1'b0, 1, 14, 8, 9);
        coupling_case(INVERSION, 1'b0, 1'b0, 11, 7, 5, 7);

        // idempotent coupling between words
        coupling_case(IDEMPOTENT, 1'b1, 1'b0, 4, 10, 9, 4);
        coupling_case(IDEMPOTENT, 1'b1, 1'b0, 14, 0, 3, 1);
        coupling_case(IDEMPOTENT, 1'b1, 1'b1, 0, 12, 7, 12);
        coupling_case(IDEMPOTENT, 1'b1, 1'b1, 8, 2, 1, 15);
        coupling_case(IDEMPOTENT, 1'b0, 1'b0, 6, 9, 12, 3);
        coupling_case(IDEMPOTENT, 1'b0, 1'b0, 15, 4, 2, 14);
        coupling_case(IDEMPOTENT, 1'b0, 1'b1, 3, 11, 13, 0);
        coupling_case(IDEMPOTENT, 1'b0, 1'b1, 10, 6, 0, 10);

        // Coupling between two bits of one word. A forced value equal to the aggressor's new
        // one is written into the victim anyway when both bits share a background, so only
        // the checkerboards catch it between neighbouring bits. Between bits two apart every
        // background here writes both alike, so the last case is expected to be missed.
        coupling_case(IDEMPOTENT, 1'b1, 1'b1, 5, 3, 5, 4);
        coupling_case(IDEMPOTENT, 1'b0, 1'b0, 10, 8, 10, 7);
        coupling_case(INVERSION, 1'b1, 1'b0, 11, 0, 11, 1);
        coupling_case(IDEMPOTENT, 1'b1, 1'b1, 6, 2, 6, 4);

        // Strikes above the stated 17 fC, one in each pass, each on a word that is read again
        // before it is written: word 6 after up r0 w1 has written it 0xFFFF, word 13 before up
        // r0 w1 reaches it in the 0xAAAA pass, word 3 before down r0 w1 reaches it in the
        // 0x5555 pass, and word 15 just before the test's last read.
        strike_case(6, 9, 40, 25.0);
        strike_case(13, 0, 184, 25.0);
        strike_case(3, 15, 404, 25.0);
        strike_case(15, 7, 479, 25.0);

        // stuck-open read, at the first, a middle and the last word
        stuck_open_case(0);
        stuck_open_case(9);
        stuck_open_case(15);

        // Address decoder faults, the aggressor address below and above the victim word, and
        // with both words of one parity or not. A remapped address leaves its own word unknown
        // and never selected.
        decoder_case(DECODER_REMAP, 2, 11);
        decoder_case(DECODER_REMAP, 4, 10);
        decoder_case(DECODER_REMAP, 13, 6);
        decoder_case(DECODER_REMAP, 9, 1);
        decoder_case(DECODER_DOUBLE, 1, 14);
        decoder_case(DECODER_DOUBLE, 3, 7);
        decoder_case(DECODER_DOUBLE, 8, 0);
        decoder_case(DECODER_DOUBLE, 15, 10);

        $display("faults_found = %0d", found);
        $display("faults_missed = %0d", missed);
        if (missed_names == "")
            missed_names = "none";
        $display("missed faults: %s", missed_names);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
