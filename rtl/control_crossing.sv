// Carries a control word from ref_clk into div_clk with a toggle request and acknowledge.
// A new word is latched and the request toggled only when the previous one has been acknowledged, so the held
// word is steady whenever div_clk captures it. The divider clock stops whenever the oscillator is off, and a
// request then simply waits for it. delivered tells the sender that div_clk holds exactly the current word.
`timescale 1ps/1fs

module control_crossing #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_WORD = '0
) (
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    input  logic [WIDTH-1:0] word,
    output logic             delivered,
    input  logic             div_clk,
    input  logic             div_rst_n,
    output logic [WIDTH-1:0] div_word
);

    logic [WIDTH-1:0] held;
    logic request;
    logic request_sync;
    logic acknowledge;
    logic acknowledge_sync;
    logic pending;

    // Sender on ref_clk
    assign pending = request != acknowledge_sync;
    assign delivered = !pending && word == held;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            held <= RESET_WORD;
            request <= 1'b0;
        end else if (!pending && word != held) begin
            held <= word;
            request <= !request;
        end
    end

    bit_sync acknowledge_synchroniser (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .d(acknowledge),
        .q(acknowledge_sync)
    );

    // Receiver on div_clk
    bit_sync request_synchroniser (
        .clk(div_clk),
        .rst_n(div_rst_n),
        .d(request),
        .q(request_sync)
    );

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_word <= RESET_WORD;
            acknowledge <= 1'b0;
        end else if (request_sync != acknowledge) begin
            div_word <= held;
            acknowledge <= request_sync;
        end
    end

endmodule
