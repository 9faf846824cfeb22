// Start-up sequencer with the binary band search and the lock wait time-out.
// After a bias wait with the preset and fast on, each band bit from the MSB is tried: the
// bit is set, the ring settles for 8 cycles, and the divider edges are counted over 64
// reference cycles, the bit staying set when the count is at most 64. The found band and its
// pump code are loaded with the preset and fast still on, and LEAD_CYCLES later acquire
// releases both and starts the pump. Lock wait then either sees the lock detector's lock or
// times out into cal_fail with the pump off and vctrl preset. The counter is held whenever
// neither the search nor the pump needs it, and the edge that raises cp_en releases it, so
// the first feedback edge comes a full count after that reference edge. A loss that ends a
// lock of under SHORT_CYCLES is a short lock, and the third in a row ends in cal_fail, so a
// part that locks and slips at a rail stops within about 25 us instead of cycling.
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        relock,
    input  logic        manual_band,
    input  logic        manual_pump,
    input  logic [3:0]  band_override,
    input  logic [3:0]  pump_override,
    input  logic        restart,
    input  logic [7:0]  fb_count,
    input  logic        lock_found,
    input  logic        loss,
    output logic        bias_en,
    output logic        vco_en,
    output logic        cp_en,
    output logic        pre,
    output logic        fast,
    output logic        div_hold,
    output logic [3:0]  band,
    output logic [3:0]  icp,
    output logic        locked,
    output logic        cal_fail,
    output logic [2:0]  state,
    output logic        search_done,
    output logic signed [8:0] search_diff
);

    localparam int BIAS_CYCLES = 75;
    localparam int SETTLE_CYCLES = 8;
    localparam int SEARCH_WINDOW = 64;
    localparam int TIMEOUT_CYCLES = 500;
    localparam int SHORT_CYCLES = 1024;
    localparam int SHORT_LIMIT = 3;

    // A new code shares charge from the pump's parked bit lines onto its pg and nb gate lines,
    // so the code is loaded this many cycles (16 ns) ahead of cp_en and those lines settle
    // before the pump drives the filter. The pump bench must time its turn-on kick at this
    // lead, so change the two together. The logic bench reads the value from here.
    localparam int LEAD_CYCLES = 4;

    typedef enum logic [2:0] {
        IDLE      = 3'd0,
        BIAS      = 3'd1,
        SEARCH    = 3'd2,
        LOAD      = 3'd3,
        ACQUIRE   = 3'd4,
        LOCK_WAIT = 3'd5,
        LOCKED    = 3'd6,
        FAILED    = 3'd7
    } state_t;

    state_t state_q, state_d;
    logic [9:0] timer_q, timer_d;
    logic [1:0] bit_q, bit_d;
    logic counting_q, counting_d;
    logic [7:0] snapshot_q, snapshot_d;
    logic [3:0] band_d, icp_d;
    logic cal_fail_d;
    logic [10:0] held_q, held_d;
    logic [1:0] shorts_q, shorts_d;

    logic [7:0] window_count;
    logic [3:0] found;
    logic [3:0] acquire_band;
    logic [3:0] acquire_code;

    // search decision
    assign window_count = fb_count - snapshot_q;
    assign search_diff = $signed({1'b0, window_count}) - 9'sd64;

    always_comb begin
        found = band;
        if (window_count > 8'(SEARCH_WINDOW))
            found[bit_q] = 1'b0;
    end

    assign acquire_band = (state_q == BIAS) ? band_override : found;

    pump_code table_code (
        .band(acquire_band),
        .override(pump_override),
        .manual(manual_pump),
        .code(acquire_code)
    );

    // next state
    always_comb begin
        state_d = state_q;
        timer_d = timer_q + 10'd1;
        bit_d = bit_q;
        counting_d = counting_q;
        snapshot_d = snapshot_q;
        band_d = band;
        icp_d = icp;
        cal_fail_d = cal_fail;
        search_done = 1'b0;
        held_d = (state_q == LOCKED && held_q != 11'(SHORT_CYCLES)) ? held_q + 11'd1 : held_q;
        shorts_d = shorts_q;

        if (!enable) begin
            state_d = IDLE;
            timer_d = '0;
            cal_fail_d = 1'b0;
            shorts_d = '0;
        end else if (state_q == IDLE || restart) begin
            state_d = BIAS;
            timer_d = '0;
            band_d = '0;
            cal_fail_d = 1'b0;
            shorts_d = '0;
        end else begin
            case (state_q)
                BIAS: begin
                    if (timer_q == 10'(BIAS_CYCLES - 1)) begin
                        timer_d = '0;
                        if (manual_band) begin
                            state_d = LOAD;
                            band_d = acquire_band;
                            icp_d = acquire_code;
                        end else begin
                            state_d = SEARCH;
                            bit_d = 2'd3;
                            counting_d = 1'b0;
                            band_d = 4'b1000;
                        end
                    end
                end

                SEARCH: begin
                    if (!counting_q) begin
                        if (timer_q == 10'(SETTLE_CYCLES - 1)) begin
                            counting_d = 1'b1;
                            timer_d = '0;
                            snapshot_d = fb_count;
                        end
                    end else if (timer_q == 10'(SEARCH_WINDOW - 1)) begin
                        search_done = 1'b1;
                        timer_d = '0;
                        if (bit_q == 2'd0) begin
                            state_d = LOAD;
                            band_d = acquire_band;
                            icp_d = acquire_code;
                        end else begin
                            bit_d = bit_q - 2'd1;
                            counting_d = 1'b0;
                            band_d = found | (4'b0001 << (bit_q - 2'd1));
                        end
                    end
                end

                // band and code held, preset and fast still on
                LOAD: begin
                    if (timer_q == 10'(LEAD_CYCLES - 1)) begin
                        state_d = ACQUIRE;
                        timer_d = '0;
                    end
                end

                ACQUIRE: state_d = LOCK_WAIT;

                LOCK_WAIT: begin
                    if (lock_found) begin
                        state_d = LOCKED;
                        held_d = '0;
                    end
                    else if (timer_q == 10'(TIMEOUT_CYCLES - 1)) begin
                        state_d = FAILED;
                        cal_fail_d = 1'b1;
                    end
                end

                // without relock the time-out restarts from the loss
                LOCKED: begin
                    if (loss) begin
                        timer_d = '0;
                        shorts_d = (held_q == 11'(SHORT_CYCLES)) ? 2'd0 : shorts_q + 2'd1;
                        if (held_q != 11'(SHORT_CYCLES) && shorts_q == 2'(SHORT_LIMIT - 1)) begin
                            state_d = FAILED;
                            cal_fail_d = 1'b1;
                        end else if (relock) begin
                            state_d = BIAS;
                            band_d = '0;
                        end else
                            state_d = LOCK_WAIT;
                    end
                end

                default: timer_d = timer_q;
            endcase
        end
    end

    // registered outputs, decoded from the next state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_q <= IDLE;
            timer_q <= '0;
            held_q <= '0;
            shorts_q <= '0;
            bit_q <= 2'd3;
            counting_q <= 1'b0;
            snapshot_q <= '0;
            band <= '0;
            icp <= 4'd4;
            cal_fail <= 1'b0;
            bias_en <= 1'b0;
            vco_en <= 1'b0;
            cp_en <= 1'b0;
            pre <= 1'b0;
            fast <= 1'b0;
            div_hold <= 1'b1;
            locked <= 1'b0;
        end else begin
            state_q <= state_d;
            timer_q <= timer_d;
            held_q <= held_d;
            shorts_q <= shorts_d;
            bit_q <= bit_d;
            counting_q <= counting_d;
            snapshot_q <= snapshot_d;
            band <= band_d;
            icp <= icp_d;
            cal_fail <= cal_fail_d;
            bias_en <= state_d != IDLE;
            vco_en <= state_d != IDLE;
            cp_en <= state_d == ACQUIRE || state_d == LOCK_WAIT || state_d == LOCKED;
            // The preset holds through LOAD because the filter would float with the pump
            // off, and fast holds so that the band line settles on the band just loaded.
            pre <= state_d == BIAS || state_d == SEARCH || state_d == LOAD || state_d == FAILED;
            fast <= state_d == BIAS || state_d == SEARCH || state_d == LOAD;
            // The counter runs through the bias wait as well, so that its fb-domain reset
            // synchroniser has seen its two edges before acquire, on the manual path too.
            div_hold <= !(state_d == BIAS || state_d == SEARCH || state_d == ACQUIRE || state_d == LOCK_WAIT
                          || state_d == LOCKED);
            locked <= state_d == LOCKED;
        end
    end

    assign state = state_q;

endmodule
