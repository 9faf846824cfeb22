// Register block on the reference-domain write bus, with reads decoded from the address
module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  bus_addr,
    input  logic [7:0]  bus_wdata,
    input  logic        bus_we,
    output logic [7:0]  bus_rdata,
    input  logic        locked,
    input  logic        cal_fail,
    input  logic [2:0]  state,
    input  logic [3:0]  band,
    input  logic        loss,
    input  logic        count_valid,
    input  logic [7:0]  count_diff,
    output logic        enable,
    output logic        relock,
    output logic        manual_band,
    output logic        manual_pump,
    output logic [1:0]  msel,
    output logic [3:0]  band_override,
    output logic [3:0]  pump_override,
    output logic [3:0]  windows_to_lock,
    output logic [3:0]  loss_threshold,
    output logic        ratio_write
);

    localparam logic [3:0] CONTROL = 4'd0;
    localparam logic [3:0] RATIO = 4'd1;
    localparam logic [3:0] BAND_OVERRIDE = 4'd2;
    localparam logic [3:0] PUMP_OVERRIDE = 4'd3;
    localparam logic [3:0] STATUS = 4'd4;
    localparam logic [3:0] BAND_FOUND = 4'd5;
    localparam logic [3:0] LAST_COUNT = 4'd6;
    localparam logic [3:0] LOCK_SETTINGS = 4'd7;

    logic loss_sticky;
    logic [7:0] last_count;
    logic clear_loss;

    assign clear_loss = bus_we && bus_addr == STATUS && bus_wdata[1];

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b1;
            relock <= 1'b1;
            manual_band <= 1'b0;
            manual_pump <= 1'b0;
            msel <= 2'd2;
            band_override <= 4'd0;
            pump_override <= 4'd4;
            windows_to_lock <= 4'd4;
            loss_threshold <= 4'd4;
            ratio_write <= 1'b0;
            loss_sticky <= 1'b0;
            last_count <= '0;
        end else begin
            ratio_write <= bus_we && bus_addr == RATIO;

            if (bus_we) begin
                case (bus_addr)
                    CONTROL: {manual_pump, manual_band, relock, enable} <= bus_wdata[3:0];
                    RATIO: msel <= bus_wdata[1:0];
                    BAND_OVERRIDE: band_override <= bus_wdata[3:0];
                    PUMP_OVERRIDE: pump_override <= bus_wdata[3:0];
                    LOCK_SETTINGS: {loss_threshold, windows_to_lock} <= bus_wdata;
                    default: ;
                endcase
            end

            // a loss in the same cycle as the clear wins
            if (loss)
                loss_sticky <= 1'b1;
            else if (clear_loss)
                loss_sticky <= 1'b0;

            if (count_valid)
                last_count <= count_diff;
        end
    end

    // reads
    always_comb begin
        case (bus_addr)
            CONTROL: bus_rdata = {4'd0, manual_pump, manual_band, relock, enable};
            RATIO: bus_rdata = {6'd0, msel};
            BAND_OVERRIDE: bus_rdata = {4'd0, band_override};
            PUMP_OVERRIDE: bus_rdata = {4'd0, pump_override};
            STATUS: bus_rdata = {1'b0, state, 1'b0, cal_fail, loss_sticky, locked};
            BAND_FOUND: bus_rdata = {4'd0, band};
            LAST_COUNT: bus_rdata = last_count;
            LOCK_SETTINGS: bus_rdata = {loss_threshold, windows_to_lock};
            default: bus_rdata = 8'd0;
        endcase
    end

endmodule
