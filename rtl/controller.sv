// Controller of the PLL: start-up sequencer, band search, lock detector and registers.
// Everything runs on the reference clock except a Gray counter of divider edges on fb_clk,
// which the reference domain reads through two-flop synchronisers and turns back into a
// binary count. The sequencer and the lock detector take edge counts as differences of that
// count, so every window sees the divider's edges within one.
module controller (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       wide,
    input  logic [3:0] bus_addr,
    input  logic [7:0] bus_wdata,
    input  logic       bus_we,
    output logic [7:0] bus_rdata,
    output logic       bias_en,
    output logic       vco_en,
    output logic       cp_en,
    output logic       pre,
    output logic       fast,
    output logic       div_hold,
    output logic [3:0] band,
    output logic [3:0] icp,
    output logic [1:0] msel,
    output logic       locked,
    output logic       cal_fail
);

    logic ref_rst_n;
    logic fb_rst_n;
    logic [7:0] fb_gray;
    logic [7:0] synced_gray;
    logic [7:0] fb_count;

    logic enable, relock, manual_band, manual_pump, ratio_write;
    logic [3:0] band_override, pump_override, windows_to_lock, loss_threshold;
    logic [2:0] state;
    logic lock_found, loss, window_done, search_done;
    logic signed [8:0] window_diff, search_diff;
    logic [7:0] count_diff;
    logic wide_synced, wide_seen, wide_pulse;

    function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
        logic [7:0] binary;
        binary[7] = gray[7];
        for (int i = 6; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    function automatic logic [7:0] saturate(input logic signed [8:0] value);
        if (value > 9'sd127)
            return 8'h7f;
        if (value < -9'sd128)
            return 8'h80;
        return value[7:0];
    endfunction

    // resets
    reset_sync ref_reset (
        .clk(ref_clk),
        .rst_n(rst_n),
        .rst_sync_n(ref_rst_n)
    );

    // The fb domain gets its own release so that the counter never leaves reset on an
    // edge of fb_clk. The clock may be stopped, and then the counter simply stays at zero.
    reset_sync fb_reset (
        .clk(fb_clk),
        .rst_n(rst_n),
        .rst_sync_n(fb_rst_n)
    );

    // divider edge count
    gray_counter #(.WIDTH(8)) edges (
        .clk(fb_clk),
        .rst_n(fb_rst_n),
        .gray(fb_gray)
    );

    synchronizer #(.WIDTH(8)) edges_sync (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .d(fb_gray),
        .q(synced_gray)
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            fb_count <= '0;
        else
            fb_count <= gray_to_binary(synced_gray);
    end

    // wide PFD pulses
    // The lock window toggles wide once for each PFD pulse longer than the reset pulse and its
    // margin, so each change of the synchronised level is one wide pulse.
    synchronizer #(.WIDTH(1)) wide_sync (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .d(wide),
        .q(wide_synced)
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            wide_seen <= 1'b0;
        else
            wide_seen <= wide_synced;
    end

    assign wide_pulse = wide_synced ^ wide_seen;

    // sequencer and lock detector
    sequencer start_up (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .enable(enable),
        .relock(relock),
        .manual_band(manual_band),
        .manual_pump(manual_pump),
        .band_override(band_override),
        .pump_override(pump_override),
        .restart(ratio_write),
        .fb_count(fb_count),
        .lock_found(lock_found),
        .loss(loss),
        .bias_en(bias_en),
        .vco_en(vco_en),
        .cp_en(cp_en),
        .pre(pre),
        .fast(fast),
        .div_hold(div_hold),
        .band(band),
        .icp(icp),
        .locked(locked),
        .cal_fail(cal_fail),
        .state(state),
        .search_done(search_done),
        .search_diff(search_diff)
    );

    lock_detector detector (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .run(cp_en),
        .fb_count(fb_count),
        .wide_pulse(wide_pulse),
        .windows_to_lock(windows_to_lock),
        .loss_threshold(loss_threshold),
        .lock_found(lock_found),
        .loss(loss),
        .window_done(window_done),
        .window_diff(window_diff)
    );

    // registers
    assign count_diff = saturate(window_done ? window_diff : search_diff);

    registers bank (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .bus_addr(bus_addr),
        .bus_wdata(bus_wdata),
        .bus_we(bus_we),
        .bus_rdata(bus_rdata),
        .locked(locked),
        .cal_fail(cal_fail),
        .state(state),
        .band(band),
        .loss(loss),
        .count_valid(window_done || search_done),
        .count_diff(count_diff),
        .enable(enable),
        .relock(relock),
        .manual_band(manual_band),
        .manual_pump(manual_pump),
        .msel(msel),
        .band_override(band_override),
        .pump_override(pump_override),
        .windows_to_lock(windows_to_lock),
        .loss_threshold(loss_threshold),
        .ratio_write(ratio_write)
    );

endmodule
