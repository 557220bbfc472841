// Sequencer, band search, gain count, lock detection, drift tracking and registers of the Dravik PLL.

module dravik_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       div_clk,
    input  logic       presc_clk,
    input  logic       hi,
    input  logic       lo,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic       en,
    output logic       en_ldo,
    output logic [5:0] band,
    output logic [3:0] n,
    output logic [1:0] m,
    output logic [1:0] icp,
    output logic       preset,
    output logic       hold,
    output logic [1:0] vset_sel,
    output logic       div_rst_n,
    output logic       wcomp_clk,
    output logic       locked,
    output logic       lol,
    output logic       cal_fail,
    output logic       freq_alarm
);

    `include "dravik_icp_table.svh"

    // TIMING
    localparam int BIAS_CYCLES      = 128;  // bias start-up, 2.56 us
    localparam int PRESET_CYCLES    = 256;  // filter charge through R and C1
    localparam int DIV_RESET_CYCLES = 16;
    localparam int SEARCH_SETTLE    = 16;   // after a band change at VPRE
    localparam int SEARCH_CYCLES    = 128;
    localparam int LEVEL_SETTLE     = ICP_LEVEL_SETTLE;  // after a change of VSET_SEL
    localparam int RELEASE_SETTLE   = 256;  // back at VPRE before release
    localparam int SAMPLE_PHASE     = 4;    // of the 16-cycle comparator period
    localparam int LOCK_WINDOWS     = 4;
    localparam int ACQUIRE_WINDOWS  = 64;   // no lock by then raises LOL
    localparam int DRIFT_SAMPLES    = 3;
    localparam int HOLDOFF_CYCLES   = 256;

    // Equal REF and DIV counts mean the band is on frequency at any ratio
    localparam logic [11:0] TARGET = 12'(SEARCH_CYCLES);

    localparam logic [1:0] LEVEL_LO  = 2'd0;
    localparam logic [1:0] LEVEL_PRE = 2'd1;
    localparam logic [1:0] LEVEL_HI  = 2'd2;

    // REGISTER ADDRESSES
    localparam logic [3:0] ADDR_CTRL   = 4'h0;
    localparam logic [3:0] ADDR_RATIO  = 4'h1;
    localparam logic [3:0] ADDR_BAND   = 4'h2;
    localparam logic [3:0] ADDR_STATUS = 4'h3;
    localparam logic [3:0] ADDR_ICP    = 4'h4;

    typedef enum logic [2:0] {
        STATE_IDLE    = 3'd0,
        STATE_BIAS    = 3'd1,
        STATE_PRESET  = 3'd2,
        STATE_SEARCH  = 3'd3,
        STATE_GAIN    = 3'd4,
        STATE_ACQUIRE = 3'd5,
        STATE_LOCKED  = 3'd6,
        STATE_FAIL    = 3'd7
    } state_t;

    typedef enum logic [2:0] {
        STEP_APPROXIMATE = 3'd0,
        STEP_BRACKET     = 3'd1,
        STEP_END_BAND    = 3'd2,
        STEP_LOW         = 3'd3,
        STEP_HIGH        = 3'd4,
        STEP_SETTLE      = 3'd5
    } step_t;

    // The pump runs at the fixed setting from its tracked bias. The gain count only checks it:
    // a ring slower to tune than the bias allows for takes one setting up, a faster one one down.
    localparam logic [1:0] FIXED_SETTING = 2'(ICP_FIXED_SETTING);
    localparam logic [1:0] SETTING_UP    = (ICP_FIXED_SETTING < 3) ? 2'(ICP_FIXED_SETTING + 1) : 2'd3;
    localparam logic [1:0] SETTING_DOWN  = (ICP_FIXED_SETTING > 0) ? 2'(ICP_FIXED_SETTING - 1) : 2'd0;

    function automatic logic [1:0] checked(input logic [11:0] delta);
        if (delta < 12'(ICP_CHECK_LOW))       checked = SETTING_UP;
        else if (delta > 12'(ICP_CHECK_HIGH)) checked = SETTING_DOWN;
        else                                  checked = FIXED_SETTING;
    endfunction

    function automatic logic [11:0] distance(input logic [11:0] count);
        distance = (count >= TARGET) ? count - TARGET : TARGET - count;
    endfunction

    // EDGE COUNTERS
    logic [3:0] div_edges;
    logic [3:0] presc_edges;

    dravik_edge_counter div_counter (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .edge_clk (div_clk),
        .edges    (div_edges)
    );

    // Reserved for the frequency monitor
    dravik_edge_counter presc_counter (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .edge_clk (presc_clk),
        .edges    (presc_edges)
    );

    assign freq_alarm = 1'b0;

    // COMPARATOR SYNCHRONISERS
    logic [1:0] hi_sync;
    logic [1:0] lo_sync;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            hi_sync <= 2'b00;
            lo_sync <= 2'b00;
        end else begin
            hi_sync <= {hi_sync[0], hi};
            lo_sync <= {lo_sync[0], lo};
        end

    // REGISTER WRITES
    logic ctrl_enable;
    logic drift_enable;
    logic manual_band;
    logic ratio_refused;
    logic lol_seen;

    logic write_ctrl;
    logic write_ratio;
    logic ratio_valid;
    logic ratio_accepted;
    logic restart_request;

    assign write_ctrl     = we && addr == ADDR_CTRL;
    assign write_ratio    = we && addr == ADDR_RATIO;
    assign ratio_valid    = wdata[3:0] >= 4'd9 && wdata[3:0] <= 4'd12
                            && !(wdata[3:0] == 4'd12 && wdata[5:4] != 2'd0);
    assign ratio_accepted = write_ratio && ratio_valid;

    // Every accepted ratio, a restart or a change of mode sends the sequencer back to PRESET
    assign restart_request = ratio_accepted
                             || (write_ctrl && (wdata[3] || wdata[2] != manual_band));

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            ctrl_enable   <= 1'b1;
            drift_enable  <= 1'b1;
            manual_band   <= 1'b0;
            n             <= 4'd11;
            m             <= 2'd1;
            ratio_refused <= 1'b0;
        end else begin
            if (write_ctrl) begin
                ctrl_enable  <= wdata[0];
                drift_enable <= wdata[1];
                manual_band  <= wdata[2];
            end

            if (ratio_accepted) begin
                n <= wdata[3:0];
                m <= wdata[5:4];
            end

            if (write_ratio && !ratio_valid)
                ratio_refused <= 1'b1;
            else if (we && addr == ADDR_STATUS && wdata[4])
                ratio_refused <= 1'b0;
        end

    // REGISTER READS
    state_t state;

    always_comb
        case (addr)
            ADDR_CTRL:   rdata = {5'd0, manual_band, drift_enable, ctrl_enable};
            ADDR_RATIO:  rdata = {2'd0, m, n};
            ADDR_BAND:   rdata = {2'd0, band};
            ADDR_STATUS: rdata = {state, ratio_refused, freq_alarm, cal_fail, lol_seen, locked};
            ADDR_ICP:    rdata = {6'd0, icp};
            default:     rdata = 8'd0;
        endcase

    // SEQUENCER
    step_t        step;
    logic [2:0]   bit_index;
    logic [5:0]   search_band;
    logic [10:0]  timer;
    logic         counting;
    logic [11:0]  total;
    logic         last_kept;
    logic [11:0]  last_count;
    logic [11:0]  count_lo;
    logic         released;

    logic         wait_done;
    logic         count_done;
    logic [11:0]  result;
    logic [11:0]  count_band;
    logic [11:0]  count_above;
    logic [11:0]  gain_count;

    assign wait_done   = !counting && timer == 11'd0;
    assign count_done  = counting && timer == 11'd0;
    assign result      = total + 12'(div_edges);
    assign count_band  = last_kept ? last_count : result;
    assign count_above = last_kept ? result : last_count;
    assign gain_count  = (result > count_lo) ? result - count_lo : 12'd0;

    // LOCK AND DRIFT SIGNALS
    logic [5:0] window_count;
    logic       window_slip;
    logic       window_outside;
    logic [2:0] good_windows;
    logic [6:0] acquire_windows;
    logic       sample_outside;
    logic [1:0] above_run;
    logic [1:0] below_run;
    logic [8:0] holdoff;

    logic slip;
    logic strobe;
    logic above;
    logic below;
    logic outside;
    logic window_end;
    logic window_good;
    logic tracking;
    logic step_up;
    logic step_down;
    logic release_now;
    logic enter_preset;
    logic manual_next;
    logic icp_to_fixed;

    assign slip        = released && div_edges != 4'd1;
    assign strobe      = released && window_count[3:0] == 4'(SAMPLE_PHASE);
    assign above       = hi_sync[1] && !lo_sync[1];
    assign below       = lo_sync[1] && !hi_sync[1];
    assign outside     = hi_sync[1] || lo_sync[1];
    assign window_end  = released && window_count == 6'd63;
    assign window_good = !window_slip && !slip && !window_outside && !(strobe && outside);

    assign tracking  = state == STATE_LOCKED && drift_enable && !manual_band && !slip
                       && strobe && holdoff == 9'd0;
    assign step_up   = tracking && above && above_run == 2'(DRIFT_SAMPLES - 1) && band != 6'd63;
    assign step_down = tracking && below && below_run == 2'(DRIFT_SAMPLES - 1) && band != 6'd0;

    assign release_now = wait_done && ((state == STATE_PRESET && manual_band)
                                       || (state == STATE_GAIN && step == STEP_SETTLE));

    // A restart is taken from PRESET on, since BIAS ends in PRESET anyway, and a lost lock
    // outside the window lands here too
    assign enter_preset = state != STATE_IDLE && state != STATE_BIAS
                          && (restart_request
                              || (state == STATE_ACQUIRE && lol && strobe && outside)
                              || (state == STATE_LOCKED && slip && sample_outside));

    // The sequencer sets the fixed setting again when it starts and at every entry to PRESET,
    // unless the mode that the write leaves is manual
    assign manual_next  = write_ctrl ? wdata[2] : manual_band;
    assign icp_to_fixed = !manual_next && ((state == STATE_IDLE && ctrl_enable) || enter_preset);

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            state           <= STATE_IDLE;
            step            <= STEP_APPROXIMATE;
            bit_index       <= 3'd5;
            search_band     <= 6'd0;
            timer           <= 11'd0;
            counting        <= 1'b0;
            total           <= 12'd0;
            last_kept       <= 1'b0;
            last_count      <= 12'd0;
            count_lo        <= 12'd0;
            released        <= 1'b0;
            en              <= 1'b0;
            en_ldo          <= 1'b0;
            band            <= 6'd32;
            icp             <= FIXED_SETTING;
            preset          <= 1'b1;
            hold            <= 1'b1;
            vset_sel        <= LEVEL_PRE;
            div_rst_n       <= 1'b0;
            wcomp_clk       <= 1'b0;
            locked          <= 1'b0;
            lol             <= 1'b0;
            lol_seen        <= 1'b0;
            cal_fail        <= 1'b0;
            window_count    <= 6'd0;
            window_slip     <= 1'b0;
            window_outside  <= 1'b0;
            good_windows    <= 3'd0;
            acquire_windows <= 7'd0;
            sample_outside  <= 1'b0;
            above_run       <= 2'd0;
            below_run       <= 2'd0;
            holdoff         <= 9'd0;
        end else begin

            // MEASUREMENT TIMER
            if (timer != 11'd0)
                timer <= timer - 11'd1;
            if (counting)
                total <= result;
            if (wait_done && (state == STATE_SEARCH
                              || (state == STATE_GAIN && step != STEP_SETTLE))) begin
                counting <= 1'b1;
                total    <= 12'd0;
                timer    <= (state == STATE_GAIN) ? 11'(ICP_GAIN_CYCLES - 1) : 11'(SEARCH_CYCLES - 1);
            end
            if (count_done)
                counting <= 1'b0;

            // COMPARATOR CLOCK AND WINDOWS
            if (released) begin
                window_count <= window_count + 6'd1;
                wcomp_clk    <= !window_count[3];

                if (slip)
                    window_slip <= 1'b1;
                if (strobe) begin
                    sample_outside <= outside;
                    if (outside)
                        window_outside <= 1'b1;
                end
                if (window_end) begin
                    window_slip    <= 1'b0;
                    window_outside <= 1'b0;
                end
            end

            if (holdoff != 9'd0)
                holdoff <= holdoff - 9'd1;

            case (state)

                STATE_IDLE:
                    if (ctrl_enable) begin
                        state <= STATE_BIAS;
                        en    <= 1'b1;
                        timer <= 11'(BIAS_CYCLES - 1);
                    end

                // The regulator starts only once the bias has had its 2.56 us
                STATE_BIAS:
                    if (wait_done) begin
                        state  <= STATE_PRESET;
                        en_ldo <= 1'b1;
                        timer  <= 11'(PRESET_CYCLES - 1);
                    end

                STATE_PRESET: begin
                    if (timer == 11'(PRESET_CYCLES - DIV_RESET_CYCLES))
                        div_rst_n <= 1'b1;

                    if (wait_done && !manual_band) begin
                        state       <= STATE_SEARCH;
                        step        <= STEP_APPROXIMATE;
                        bit_index   <= 3'd5;
                        search_band <= 6'd0;
                        band        <= 6'd32;
                        timer       <= 11'(SEARCH_SETTLE - 1);
                    end
                end

                // Six trials from the top bit, then the other band of the bracket, then an end band at VHI or VLO
                STATE_SEARCH:
                    if (count_done)
                        case (step)

                            STEP_APPROXIMATE: begin
                                last_kept  <= result < TARGET;
                                last_count <= result;
                                if (bit_index != 3'd0) begin
                                    bit_index <= bit_index - 3'd1;
                                    band      <= (result < TARGET ? band : band & ~(6'd1 << bit_index))
                                                 | (6'd1 << (bit_index - 3'd1));
                                    timer     <= 11'(SEARCH_SETTLE - 1);
                                end else if (result < TARGET) begin
                                    search_band <= band;
                                    if (band == 6'd63) begin
                                        step     <= STEP_END_BAND;
                                        vset_sel <= LEVEL_HI;
                                        timer    <= 11'(LEVEL_SETTLE - 1);
                                    end else begin
                                        step  <= STEP_BRACKET;
                                        band  <= band + 6'd1;
                                        timer <= 11'(SEARCH_SETTLE - 1);
                                    end
                                end else begin
                                    step        <= STEP_BRACKET;
                                    search_band <= band - 6'd1;
                                    band        <= band - 6'd1;
                                    timer       <= 11'(SEARCH_SETTLE - 1);
                                end
                            end

                            STEP_BRACKET: begin
                                if (!last_kept && search_band == 6'd0 && result > TARGET) begin
                                    step     <= STEP_END_BAND;
                                    vset_sel <= LEVEL_LO;
                                    timer    <= 11'(LEVEL_SETTLE - 1);
                                end else begin
                                    state    <= STATE_GAIN;
                                    step     <= STEP_LOW;
                                    band     <= (distance(count_above) < distance(count_band))
                                                ? search_band + 6'd1 : search_band;
                                    vset_sel <= LEVEL_LO;
                                    timer    <= 11'(LEVEL_SETTLE - 1);
                                end
                            end

                            default: begin
                                if (band == 6'd63 ? result < TARGET : result > TARGET) begin
                                    state    <= STATE_FAIL;
                                    cal_fail <= 1'b1;
                                    vset_sel <= LEVEL_PRE;
                                end else begin
                                    state    <= STATE_GAIN;
                                    step     <= STEP_LOW;
                                    vset_sel <= LEVEL_LO;
                                    timer    <= 11'(LEVEL_SETTLE - 1);
                                end
                            end

                        endcase

                // Count at VLO, count at VHI, then settle at VPRE
                STATE_GAIN:
                    if (count_done && step == STEP_LOW) begin
                        count_lo <= result;
                        step     <= STEP_HIGH;
                        vset_sel <= LEVEL_HI;
                        timer    <= 11'(LEVEL_SETTLE - 1);
                    end else if (count_done) begin
                        icp      <= checked(gain_count);
                        step     <= STEP_SETTLE;
                        vset_sel <= LEVEL_PRE;
                        timer    <= 11'(RELEASE_SETTLE - 1);
                    end

                STATE_ACQUIRE:
                    if (window_end) begin
                        if (acquire_windows != 7'(ACQUIRE_WINDOWS))
                            acquire_windows <= acquire_windows + 7'd1;
                        else if (!lol) begin
                            lol      <= 1'b1;
                            lol_seen <= 1'b1;
                        end

                        if (!window_good)
                            good_windows <= 3'd0;
                        else if (good_windows == 3'(LOCK_WINDOWS - 1)) begin
                            state     <= STATE_LOCKED;
                            locked    <= 1'b1;
                            lol       <= 1'b0;
                            above_run <= 2'd0;
                            below_run <= 2'd0;
                            holdoff   <= 9'd0;
                        end else
                            good_windows <= good_windows + 3'd1;
                    end

                STATE_LOCKED:
                    if (slip) begin
                        state           <= STATE_ACQUIRE;
                        locked          <= 1'b0;
                        lol             <= 1'b1;
                        lol_seen        <= 1'b1;
                        good_windows    <= 3'd0;
                        acquire_windows <= 7'd0;
                    end else if (tracking) begin
                        above_run <= (above && !step_up) ? above_run + 2'd1 : 2'd0;
                        below_run <= (below && !step_down) ? below_run + 2'd1 : 2'd0;

                        if (step_up || step_down) begin
                            band    <= step_up ? band + 6'd1 : band - 6'd1;
                            holdoff <= 9'(HOLDOFF_CYCLES);
                        end
                    end

                default: ;

            endcase

            // RELEASE OF PRESET
            if (release_now) begin
                state           <= STATE_ACQUIRE;
                released        <= 1'b1;
                preset          <= 1'b0;
                hold            <= 1'b0;
                window_count    <= 6'd0;
                window_slip     <= 1'b0;
                window_outside  <= 1'b0;
                good_windows    <= 3'd0;
                acquire_windows <= 7'd0;
            end

            // ENTRY TO PRESET
            if (enter_preset) begin
                state        <= STATE_PRESET;
                timer        <= 11'(PRESET_CYCLES - 1);
                counting     <= 1'b0;
                released     <= 1'b0;
                preset       <= 1'b1;
                hold         <= 1'b1;
                vset_sel     <= LEVEL_PRE;
                div_rst_n    <= 1'b0;
                wcomp_clk    <= 1'b0;
                locked       <= 1'b0;
                cal_fail     <= 1'b0;
                window_count <= 6'd0;
            end

            // FIXED PUMP SETTING
            if (icp_to_fixed)
                icp <= FIXED_SETTING;

            // MANUAL WRITES
            if (manual_band && we && addr == ADDR_BAND)
                band <= wdata[5:0];
            if (manual_band && we && addr == ADDR_ICP)
                icp <= wdata[1:0];

            if (we && addr == ADDR_STATUS && wdata[1])
                lol_seen <= 1'b0;

            // DISABLE
            if (!ctrl_enable) begin
                state     <= STATE_IDLE;
                timer     <= 11'd0;
                counting  <= 1'b0;
                released  <= 1'b0;
                en        <= 1'b0;
                en_ldo    <= 1'b0;
                preset    <= 1'b1;
                hold      <= 1'b1;
                vset_sel  <= LEVEL_PRE;
                div_rst_n <= 1'b0;
                wcomp_clk <= 1'b0;
                locked    <= 1'b0;
                lol       <= 1'b0;
                cal_fail  <= 1'b0;
            end
        end

endmodule
