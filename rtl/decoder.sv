module decoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] code,
    output logic [2:0] phase,
    output logic       bubble
);

    // Johnson word, code[0] is the I channel. Read from code[0] to code[3], a valid word changes
    // level once at most, and each state sets the phase bits as below: one level of exclusive-or
    // and one of and-or ahead of the registers' load-or-hold choice.
    logic [2:0] changes;
    logic [2:0] decoded;
    logic       valid;

    assign changes = code[2:0] ^ code[3:1];
    assign valid = !(changes[0] && changes[1] || changes[1] && changes[2] || changes[0] && changes[2]);

    // states 4 to 7 hold code[2] low
    assign decoded[2] = !code[2];
    // states 2, 3, 6 and 7 have code[0] and code[2] apart
    assign decoded[1] = code[0] ^ code[2];
    // odd states change level between code[1] and code[2], or not at all
    assign decoded[0] = !changes[0] && !changes[2];

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            phase <= 3'd0;
            bubble <= 1'b0;
        end else begin
            bubble <= !valid;
            if (valid)
                phase <= decoded;
        end
    end

endmodule
