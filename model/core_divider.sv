// Divider of the core model: counts rising oscillator edges and retimes its output
`timescale 1ps/1fs

module core_divider (
    input  logic       clk,
    input  logic [4:0] p,
    input  real        retimer_delay,
    output logic       div_clk
);

    int count_left = 0;
    int fall_at = -1;
    int modulus = 0;
    logic divided = 1'b0;

    initial div_clk = 1'b0;

    // The ring restarts the count from its held state. A count of one makes the next rising edge end a cycle.
    task automatic restart(input int count);
        count_left = count;
        fall_at = -1;
        divided = 1'b0;
    endtask

    task automatic hold();
        count_left = 0;
        fall_at = -1;
        divided = 1'b0;
    endtask

    // The word on p is read at the edge that ends a cycle, before div_clk rises, so a word that the logic sets
    // after a div_clk edge sets the length of the cycle after the next one.
    task automatic end_cycle();
        if ($isunknown(p)) begin
            $error("divider: modulus word unknown at %.3f ps", $realtime);
            modulus = 12;
        end else begin
            modulus = p;
            if (modulus < 6) $error("divider: modulus %0d below 6 at %.3f ps", modulus, $realtime);
            if (modulus < 2) modulus = 2;
        end
        count_left = modulus;
        fall_at = modulus - modulus / 2;
        divided = 1'b1;
    endtask

    always @(posedge clk) begin
        count_left -= 1;
        if (count_left == fall_at) divided = 1'b0;
        if (count_left <= 0) end_cycle();
    end

    always @(divided) div_clk <= #(retimer_delay * 1e12) divided;

endmodule
