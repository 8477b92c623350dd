`timescale 1ns / 1ps

module flerm_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       rdy,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       busy,
    output logic       done
);

    logic       arm_n;
    logic [1:0] sync;
    logic [2:0] bit_index;

    assign arm_n = en & rdy;

    // reset synchroniser: asserted at once, released two edges later
    always_ff @(posedge clk or negedge arm_n) begin
        if (!arm_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    always_ff @(posedge clk or negedge arm_n) begin
        // rest on the first trial, so the first decision sees a settled output
        if (!arm_n) begin
            code      <= 6'b100000;
            busy      <= 1'b0;
            done      <= 1'b0;
            bit_index <= 3'd5;
        end else if (sync[1] && !busy && !done) begin
            busy      <= 1'b1;
            bit_index <= 3'd5;
        end else if (busy) begin
            // keep the trial bit while the output is still positive
            if (!cmp) code[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
                busy <= 1'b0;
                done <= 1'b1;
            end else begin
                code[bit_index - 3'd1] <= 1'b1;
                bit_index <= bit_index - 3'd1;
            end
        end
    end

endmodule
