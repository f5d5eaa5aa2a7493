// March C- self-test controller for habsram16
//
// A start runs March C- (up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0) over the
// 16 words, one operation a cycle, once for each background: solid, 0xAAAA and 0x5555. Odd
// words take the complement of the background, so consecutive reads inside an element expect
// complementary words and a read that leaves dout at the last word read is caught. Every read
// is compared with mem_dout one cycle after the macro samples it, and the first mismatch is
// kept in fail, fail_addr and fail_data. done rises with mem_cs low once the last read has been
// compared, and holds until the next start.

`timescale 1ns / 1ps

module march_controller (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        start,
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_addr,
    output logic [15:0] fail_data,
    output logic        mem_cs,
    output logic        mem_we,
    output logic [3:0]  mem_addr,
    output logic [15:0] mem_din,
    input  logic [15:0] mem_dout
);

    typedef enum logic [1:0] {
        IDLE,
        RUN,
        FLUSH
    } phase_t;

    phase_t      phase;
    logic [1:0]  background;
    logic [2:0]  element;
    logic [3:0]  word;
    logic        second;

    logic        check_valid;
    logic [3:0]  check_addr;
    logic [15:0] check_data;

    logic [15:0] background_word;
    logic [15:0] pattern;
    logic [3:0]  address;
    logic        operation_read;
    logic        operation_invert;
    logic        element_last;
    logic        descending;
    logic        sequence_last;
    logic        mismatch;

    // background word
    always_comb begin
        case (background)
            2'd0:    background_word = 16'h0000;
            2'd1:    background_word = 16'hAAAA;
            default: background_word = 16'h5555;
        endcase
    end

    // element table
    always_comb begin
        operation_read = 1'b1;
        operation_invert = 1'b0;
        element_last = 1'b1;
        descending = 1'b0;
        case (element)
            // up w0
            3'd0: operation_read = 1'b0;
            // up r0 w1
            3'd1: begin
                operation_read = !second;
                operation_invert = second;
                element_last = second;
            end
            // up r1 w0
            3'd2: begin
                operation_read = !second;
                operation_invert = !second;
                element_last = second;
            end
            // down r0 w1
            3'd3: begin
                operation_read = !second;
                operation_invert = second;
                element_last = second;
                descending = 1'b1;
            end
            // down r1 w0
            3'd4: begin
                operation_read = !second;
                operation_invert = !second;
                element_last = second;
                descending = 1'b1;
            end
            // up r0
            default: ;
        endcase
    end

    assign address = descending ? ~word : word;
    assign pattern = address[0] ? ~background_word : background_word;

    assign sequence_last = element_last && word == 4'd15 && element == 3'd5 && background == 2'd2;

    // sequence position
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase <= IDLE;
            background <= 2'd0;
            element <= 3'd0;
            word <= 4'd0;
            second <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    if (start) begin
                        phase <= RUN;
                        background <= 2'd0;
                        element <= 3'd0;
                        word <= 4'd0;
                        second <= 1'b0;
                    end
                end
                RUN: begin
                    if (!element_last) begin
                        second <= 1'b1;
                    end else begin
                        second <= 1'b0;
                        word <= word + 4'd1;
                        if (word == 4'd15) begin
                            if (element == 3'd5) begin
                                element <= 3'd0;
                                background <= background + 2'd1;
                            end else begin
                                element <= element + 3'd1;
                            end
                        end
                    end
                    if (sequence_last)
                        phase <= FLUSH;
                end
                // the last read leaves the pins, and is compared as done rises
                default: begin
                    if (!mem_cs)
                        phase <= IDLE;
                end
            endcase
        end
    end

    // macro port; mem_din carries the expected word during a read, which the macro ignores
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mem_cs <= 1'b0;
            mem_we <= 1'b0;
            mem_addr <= 4'd0;
            mem_din <= 16'h0000;
        end else if (phase == RUN) begin
            mem_cs <= 1'b1;
            mem_we <= !operation_read;
            mem_addr <= address;
            mem_din <= operation_invert ? ~pattern : pattern;
        end else begin
            mem_cs <= 1'b0;
            mem_we <= 1'b0;
        end
    end

    // read in flight, compared at the next edge
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            check_valid <= 1'b0;
            check_addr <= 4'd0;
            check_data <= 16'h0000;
        end else begin
            check_valid <= mem_cs && !mem_we;
            check_addr <= mem_addr;
            check_data <= mem_din;
        end
    end

    assign mismatch = check_valid && mem_dout != check_data;

    // verdict
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            done <= 1'b0;
            fail <= 1'b0;
            fail_addr <= 4'd0;
            fail_data <= 16'h0000;
        end else if (phase == IDLE && start) begin
            done <= 1'b0;
            fail <= 1'b0;
            fail_addr <= 4'd0;
            fail_data <= 16'h0000;
        end else begin
            if (mismatch && !fail) begin
                fail <= 1'b1;
                fail_addr <= check_addr;
                fail_data <= mem_dout;
            end
            if (phase == FLUSH && !mem_cs)
                done <= 1'b1;
        end
    end

endmodule
