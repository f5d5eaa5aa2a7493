// habsram16: real-number model of the 16 x 16 SRAM macro
//
// A read puts the addressed word on dout access_ns after the rising clk edge, and dout holds it
// until the next read. A write stores din at the edge. strike() models a particle strike on one
// cell: the bit flips exactly when the collected charge exceeds the critical charge of the state
// that the bit holds. The access time and the two critical charges are read at time zero from
// the parameter file named by the plusarg +habsram16_params=PATH, and a missing file or value
// stops the simulation.

`timescale 1ns / 1ps

module habsram16 (
    input  logic        clk,
    input  logic        cs,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout
);

    // parameters, in ns and fC
    real access_ns;
    real qcrit_q1_fc;
    real qcrit_q0_fc;

    logic [15:0] memory [0:15];

    initial begin : read_parameters
        string path;
        string name;
        string line;
        string rest;
        integer file;
        integer count;
        real value;
        bit have_access;
        bit have_q1;
        bit have_q0;

        if (!$value$plusargs("habsram16_params=%s", path))
            $fatal(1, "habsram16: no parameter file, give +habsram16_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "habsram16: cannot read parameter file %s", path);

        // one "name value" pair a line; blank lines and lines whose first word starts with #
        // are skipped
        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            if (count > 0 && $sscanf(line, "%s", name) == 1 && name[0] != "#") begin
                count = $sscanf(line, "%s %f %s", name, value, rest);
                if (count != 2)
                    $fatal(1, "habsram16: unreadable line in %s: %s", path, line);
                if (name == "access_ns") begin
                    if (have_access)
                        $fatal(1, "habsram16: access_ns given twice in %s", path);
                    access_ns = value;
                    have_access = 1;
                end else if (name == "qcrit_q1_fc") begin
                    if (have_q1)
                        $fatal(1, "habsram16: qcrit_q1_fc given twice in %s", path);
                    qcrit_q1_fc = value;
                    have_q1 = 1;
                end else if (name == "qcrit_q0_fc") begin
                    if (have_q0)
                        $fatal(1, "habsram16: qcrit_q0_fc given twice in %s", path);
                    qcrit_q0_fc = value;
                    have_q0 = 1;
                end else begin
                    $fatal(1, "habsram16: unknown parameter %s in %s", name, path);
                end
            end
        end
        $fclose(file);

        // the ranges also stop a file written in seconds and coulombs
        if (!(have_access && have_q1 && have_q0))
            $fatal(1, "habsram16: %s lacks access_ns, qcrit_q1_fc or qcrit_q0_fc", path);
        if (!(access_ns >= 0.05 && access_ns < 20.0))
            $fatal(1, "habsram16: access_ns %g in %s is outside 0.05 to 20 ns", access_ns, path);
        if (!(qcrit_q1_fc >= 0.1 && qcrit_q1_fc <= 1000.0 && qcrit_q0_fc >= 0.1 && qcrit_q0_fc <= 1000.0))
            $fatal(1, "habsram16: a critical charge in %s is outside 0.1 to 1000 fC", path);
        $display("habsram16: access %0.4f ns, critical charge %0.3f fC (q = 1), %0.3f fC (q = 0), from %s",
                 access_ns, qcrit_q1_fc, qcrit_q0_fc, path);
    end

    // one access a rising edge
    always @(posedge clk) begin
        if (cs !== 1'b0 && ^{cs, we, addr} === 1'bx) begin
            // an unknown access may write any word and reads nothing
            $display("habsram16: unknown cs, we or addr at the clk edge at %0.3f ns", $realtime);
            if (we !== 1'b0)
                for (int word = 0; word < 16; word++)
                    memory[word] <= 'x;
            dout <= #(access_ns) 'x;
        end else if (cs && we)
            memory[addr] <= din;
        else if (cs)
            dout <= #(access_ns) memory[addr];
    end

    // strike on the cell of word address, bit bit_index
    task automatic strike(input int address, input int bit_index, input real charge_fc);
        logic state;
        real qcrit_fc;

        state = memory[address][bit_index];
        if (state !== 1'b0 && state !== 1'b1) begin
            $display("habsram16: strike on word %0d bit %0d, which holds no value", address, bit_index);
            return;
        end
        qcrit_fc = state ? qcrit_q1_fc : qcrit_q0_fc;
        if (charge_fc > qcrit_fc) begin
            memory[address][bit_index] = !state;
            $display("habsram16: strike of %0.3f fC on word %0d bit %0d (q = %0d, critical charge %0.3f fC) flips it",
                     charge_fc, address, bit_index, state, qcrit_fc);
        end else begin
            $display("habsram16: strike of %0.3f fC on word %0d bit %0d (q = %0d, critical charge %0.3f fC) is held",
                     charge_fc, address, bit_index, state, qcrit_fc);
        end
    endtask

endmodule
