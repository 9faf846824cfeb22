// Pump code from the band table or the override, held to the signed codes 4 to 12
module pump_code (
    input  logic [3:0] band,
    input  logic [3:0] override,
    input  logic       manual,
    output logic [3:0] code
);

    localparam logic [3:0] LOWEST = 4'd4;
    localparam logic [3:0] HIGHEST = 4'd12;

    logic [4:0] table_code;
    logic [3:0] wanted;

    // (band + 9) / 2 rounded down
    assign table_code = ({1'b0, band} + 5'd9) >> 1;
    assign wanted = manual ? override : table_code[3:0];
    assign code = (wanted < LOWEST) ? LOWEST : (wanted > HIGHEST) ? HIGHEST : wanted;

endmodule
