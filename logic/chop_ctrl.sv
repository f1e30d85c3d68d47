// chopper phase control

module chop_ctrl (
    input  logic clk,
    input  logic chop,
    input  logic rst_n,
    output logic ph
);

    logic [1:0] chop_sync;

    // Release rst_n without a synchroniser of its own: at release every flop
    // but the first synchroniser stage already holds the value of its D input.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            chop_sync <= 2'b00;
            ph <= 1'b0;
        end else begin
            chop_sync <= {chop_sync[0], chop};
            ph <= chop_sync[1] ? !ph : 1'b0;
        end
    end

endmodule
