// Enable sequencer and trim register of the bandgap reference.
`timescale 1ns / 1ps

module bandgap_ctrl #(
    parameter COUNT = 76  // rising edges from EN to READY
) (
    input  wire       CLK,
    input  wire       RST_N,
    input  wire       EN_REQ,
    input  wire [3:0] TRIM_IN,
    output reg        EN,
    output reg        READY,
    output reg  [3:0] TRIM
);

    // SYNCHRONISER
    // The second stage is EN itself, so EN follows EN_REQ by two edges.
    reg request;

    always @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            request <= 1'b0;
            EN      <= 1'b0;
        end else begin
            request <= EN_REQ;
            EN      <= request;
        end

    // READY COUNT
    // READY rises COUNT edges after EN. It falls on the edge where EN falls, so both read the same request.
    reg [6:0] count;

    always @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            count <= 7'd0;
            READY <= 1'b0;
        end else if (!request || !EN) begin
            count <= 7'd0;
            READY <= 1'b0;
        end else if (!READY) begin
            count <= count + 7'd1;
            READY <= count == COUNT - 1;
        end

    // TRIM REGISTER
    always @(posedge CLK or negedge RST_N)
        if (!RST_N)
            TRIM <= 4'd0;
        else if (!EN)
            TRIM <= TRIM_IN;

endmodule
