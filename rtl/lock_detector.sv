// Lock detector on windows of 32 reference cycles, counted from the start of acquire.
// Each window's difference is its divider edge count less 32. Lock is found when the last
// windows_to_lock differences sum to at most one in magnitude. From then on every difference
// is added to a running sum, and a sum of two or more in magnitude, or a single window off by
// the loss threshold, is a loss, after which the detector starts over on fresh windows.
// The counter is held until the edge that starts acquire, and fb_count shows an edge three
// reference cycles late, so the first window opens three cycles after that edge: both of its
// ends then see the count as it was three cycles before, from the held count on.
// The phase is watched through wide_pulse, one for each PFD pulse longer than the reset pulse
// and a margin of at least 35 ps. Lock also needs at most WIDE_LOCK of them over the last two
// windows, and a window with WIDE_LOSS or more while locked is a loss. Single wide pulses from
// jitter on a true lock are counted against the limit rather than restarting the run.
module lock_detector (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [7:0]  fb_count,
    input  logic        wide_pulse,
    input  logic [3:0]  windows_to_lock,
    input  logic [3:0]  loss_threshold,
    output logic        lock_found,
    output logic        loss,
    output logic        window_done,
    output logic signed [8:0] window_diff
);

    localparam int WINDOW = 32;
    localparam int DEPTH = 8;
    localparam int LAG = 3;
    localparam int WIDE_LOCK = 2;
    localparam int WIDE_LOSS = 16;

    logic [5:0] wide_count;
    logic [5:0] wide_last;
    logic [5:0] wide_window;
    logic phase_ok;
    logic phase_lost;

    logic [1:0] delay;
    logic counting;

    logic [4:0] phase;
    logic [7:0] snapshot;
    logic signed [8:0] history [DEPTH];
    logic [3:0] valid;
    logic tracking;
    logic signed [9:0] running;

    logic [7:0] count;
    logic signed [8:0] difference;
    logic [3:0] needed;
    logic [3:0] threshold;
    logic signed [11:0] recent;
    logic signed [9:0] running_next;
    logic window_end;
    logic lock_now;
    logic loss_now;

    assign counting = run && delay == 2'(LAG);
    assign window_end = counting && phase == 5'(WINDOW - 1);
    assign count = fb_count - snapshot;
    assign difference = $signed({1'b0, count}) - 9'sd32;

    // settings held to the history depth and to a threshold above the count's own error
    assign needed = (windows_to_lock == 4'd0) ? 4'd1 : (windows_to_lock > 4'(DEPTH)) ? 4'(DEPTH) : windows_to_lock;
    assign threshold = (loss_threshold < 4'd2) ? 4'd2 : loss_threshold;

    // sum of this window and the needed - 1 before it
    always_comb begin
        recent = 12'(difference);
        for (int i = 0; i < DEPTH - 1; i++)
            if (i < int'(needed) - 1)
                recent = recent + 12'(history[i]);
    end

    // wide pulses of this window, this cycle's included, and of the run of two windows
    assign wide_window = wide_count + 6'(wide_pulse);
    assign phase_ok = valid != 4'd0 && 7'(wide_window) + 7'(wide_last) <= 7'(WIDE_LOCK);
    assign phase_lost = wide_window >= 6'(WIDE_LOSS);

    assign running_next = running + 10'(difference);
    assign lock_now = !tracking && valid + 4'd1 >= needed && (recent <= 12'sd1 && recent >= -12'sd1) && phase_ok;
    assign loss_now = tracking && (running_next >= 10'sd2 || running_next <= -10'sd2
                                   || difference >= 9'($signed({1'b0, threshold}))
                                   || difference <= -9'($signed({1'b0, threshold}))
                                   || phase_lost);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
            delay <= '0;
            wide_count <= '0;
            wide_last <= '0;
            snapshot <= '0;
            for (int i = 0; i < DEPTH; i++)
                history[i] <= '0;
            valid <= '0;
            tracking <= 1'b0;
            running <= '0;
            lock_found <= 1'b0;
            loss <= 1'b0;
            window_done <= 1'b0;
            window_diff <= '0;
        end else begin
            lock_found <= 1'b0;
            loss <= 1'b0;
            window_done <= 1'b0;

            if (!counting) begin
                phase <= '0;
                snapshot <= fb_count;
                valid <= '0;
                tracking <= 1'b0;
                running <= '0;
                delay <= run ? delay + 2'd1 : 2'd0;
                wide_count <= '0;
                wide_last <= '0;
            end else begin
                phase <= phase + 5'd1;
                wide_count <= wide_window;
                if (window_end) begin
                    wide_count <= '0;
                    wide_last <= wide_window;
                    snapshot <= fb_count;
                    window_done <= 1'b1;
                    window_diff <= difference;
                    history[0] <= difference;
                    for (int i = 1; i < DEPTH; i++)
                        history[i] <= history[i - 1];

                    if (lock_now) begin
                        lock_found <= 1'b1;
                        tracking <= 1'b1;
                        running <= '0;
                    end else if (loss_now) begin
                        loss <= 1'b1;
                        tracking <= 1'b0;
                        valid <= '0;
                        running <= '0;
                    end else begin
                        if (!tracking && valid != 4'(DEPTH))
                            valid <= valid + 4'd1;
                        if (tracking)
                            running <= running_next;
                    end
                end
            end
        end
    end

endmodule
