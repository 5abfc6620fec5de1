`timescale 1ns / 1ps

module twiq_ctrl #(
    // the schematic corrector narrows i to q as the code rises, so sense high steps the code up
    parameter bit TRIM_POLARITY = 1'b1,
    // clk62 cycles of preset hold after reset, at most 128
    parameter int PRESET_CYCLES = 64
) (
    input  logic       clk62,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       sense,
    input  logic       vhi_flag,
    input  logic       vlo_flag,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic       preset,
    output logic [4:0] band,
    output logic [3:0] cp,
    output logic [3:0] cn,
    output logic       locked,
    output logic       cal_fail,
    output logic [7:0] reg_rdata
);

    // register addresses
    localparam logic [3:0] ADDR_CTRL = 4'h0;
    localparam logic [3:0] ADDR_STATUS = 4'h1;
    localparam logic [3:0] ADDR_BAND = 4'h2;
    localparam logic [3:0] ADDR_CODE = 4'h3;
    localparam logic [3:0] ADDR_COUNT_LOW = 4'h4;
    localparam logic [3:0] ADDR_COUNT_HIGH = 4'h5;

    // timing in clk62 cycles
    localparam int SETTLE_CYCLES = 4;
    localparam int SHORT_WINDOW = 128;
    localparam int LONG_WINDOW = 256;
    localparam int FLAG_HOLD_CYCLES = 63;
    localparam int DRAIN_TIMEOUT = 16;

    // expected feedback counts
    localparam logic [9:0] SHORT_TARGET = 10'd256;
    localparam logic [9:0] LONG_TARGET = 10'd512;

    localparam logic signed [4:0] CODE_MAX = 5'sd15;
    localparam logic signed [4:0] CODE_MIN = -5'sd15;

    // reset synchronisers
    logic [1:0] reset_sync;
    logic reset_n;
    always_ff @(posedge clk62 or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    assign reset_n = reset_sync[1];

    logic [1:0] fb_reset_sync;
    logic fb_reset_n;
    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) fb_reset_sync <= 2'b00;
        else fb_reset_sync <= {fb_reset_sync[0], 1'b1};
    assign fb_reset_n = fb_reset_sync[1];

    // feedback counter, fb domain
    logic gate;
    logic gate_meta, gate_fb;
    logic [9:0] fb_count;
    always_ff @(posedge fb or negedge fb_reset_n)
        if (!fb_reset_n) begin
            gate_meta <= 1'b0;
            gate_fb <= 1'b0;
            fb_count <= '0;
        end else begin
            gate_meta <= gate;
            gate_fb <= gate_meta;
            if (gate_meta && !gate_fb) fb_count <= '0;
            else if (gate_fb && fb_count != 10'h3ff) fb_count <= fb_count + 10'd1;
        end

    // input synchronisers
    logic [1:0] ack_sync, sense_sync, vhi_sync, vlo_sync;
    always_ff @(posedge clk62 or negedge reset_n)
        if (!reset_n) begin
            ack_sync <= 2'b00;
            sense_sync <= 2'b00;
            vhi_sync <= 2'b00;
            vlo_sync <= 2'b00;
        end else begin
            ack_sync <= {ack_sync[0], gate_fb};
            sense_sync <= {sense_sync[0], sense};
            vhi_sync <= {vhi_sync[0], vhi_flag};
            vlo_sync <= {vlo_sync[0], vlo_flag};
        end
    wire ack = ack_sync[1];
    wire sense_s = sense_sync[1];
    wire vhi_s = vhi_sync[1];
    wire vlo_s = vlo_sync[1];

    // control register
    logic ctrl_enable, ctrl_trim, ctrl_polarity, ctrl_override, ctrl_hold;
    logic [4:0] band_override;
    logic code_forced;
    logic signed [4:0] code_forced_value;
    logic restart_request, code_write;
    logic clear_lost, clear_fault;

    always_ff @(posedge clk62 or negedge reset_n)
        if (!reset_n) begin
            ctrl_enable <= 1'b1;
            ctrl_trim <= 1'b1;
            ctrl_polarity <= TRIM_POLARITY;
            ctrl_override <= 1'b0;
            ctrl_hold <= 1'b0;
            band_override <= '0;
            code_forced <= 1'b0;
            code_forced_value <= '0;
            restart_request <= 1'b0;
            code_write <= 1'b0;
            clear_lost <= 1'b0;
            clear_fault <= 1'b0;
        end else begin
            restart_request <= 1'b0;
            code_write <= 1'b0;
            clear_lost <= 1'b0;
            clear_fault <= 1'b0;
            if (reg_we)
                case (reg_addr)
                    ADDR_CTRL: begin
                        ctrl_enable <= reg_wdata[0];
                        restart_request <= reg_wdata[1];
                        ctrl_trim <= reg_wdata[2];
                        ctrl_polarity <= reg_wdata[3];
                        ctrl_override <= reg_wdata[4];
                        ctrl_hold <= reg_wdata[5];
                    end
                    ADDR_STATUS: begin
                        clear_lost <= reg_wdata[1];
                        clear_fault <= reg_wdata[6];
                    end
                    ADDR_BAND: band_override <= reg_wdata[4:0];
                    ADDR_CODE: begin
                        code_forced <= reg_wdata[7];
                        code_forced_value <= (reg_wdata[4:0] == 5'b10000) ? CODE_MIN : reg_wdata[4:0];
                        code_write <= reg_wdata[7];
                    end
                    default: ;
                endcase
        end

    // measurement of one window
    typedef enum logic [1:0] {M_IDLE, M_GATE, M_DRAIN, M_DONE} measure_state_t;
    measure_state_t measure_state;
    logic measure_request, measure_long, measure_abort;
    logic [8:0] measure_timer;
    logic ack_seen;
    logic [9:0] count;

    always_ff @(posedge clk62 or negedge reset_n)
        if (!reset_n) begin
            measure_state <= M_IDLE;
            measure_timer <= '0;
            ack_seen <= 1'b0;
            gate <= 1'b0;
            count <= '0;
        end else if (measure_abort) begin
            gate <= 1'b0;
            measure_timer <= '0;
            measure_state <= M_IDLE;
        end else
            case (measure_state)
                M_IDLE:
                    if (measure_request) begin
                        // the fb side must have closed its last window before a new one opens
                        if (!ack) begin
                            gate <= 1'b1;
                            ack_seen <= 1'b0;
                            measure_timer <= measure_long ? 9'(LONG_WINDOW - 1) : 9'(SHORT_WINDOW - 1);
                            measure_state <= M_GATE;
                        end else if (measure_timer == 9'(DRAIN_TIMEOUT)) begin
                            count <= '0;
                            measure_timer <= '0;
                            measure_state <= M_DONE;
                        end else measure_timer <= measure_timer + 9'd1;
                    end else measure_timer <= '0;
                M_GATE: begin
                    if (ack) ack_seen <= 1'b1;
                    if (measure_timer == 0) begin
                        gate <= 1'b0;
                        measure_state <= M_DRAIN;
                    end else measure_timer <= measure_timer - 9'd1;
                end
                M_DRAIN:
                    // a dead fb never acknowledges, so its window reads zero
                    if (!ack_seen || !ack || measure_timer == 9'(DRAIN_TIMEOUT)) begin
                        count <= (ack_seen && !ack) ? fb_count : '0;
                        measure_timer <= '0;
                        measure_state <= M_DONE;
                    end else measure_timer <= measure_timer + 9'd1;
                default: measure_state <= M_IDLE;
            endcase

    wire measure_done = measure_state == M_DONE;
    wire measure_idle = measure_state == M_IDLE && !measure_request;

    // sequencer
    typedef enum logic [2:0] {
        S_IDLE, S_PRESET, S_SEARCH, S_NEIGHBOUR, S_RELEASE, S_TRACK
    } state_t;
    state_t state;
    logic [6:0] wait_timer;
    logic [2:0] search_bit;
    logic [4:0] search_band, trial_band, chosen_band;
    logic [1:0] neighbour;
    logic [9:0] best_error;
    logic search_done;
    logic [1:0] good_windows;
    logic [5:0] flag_timer;
    logic lock_lost, window_fault;
    logic restart_trim;

    wire flag_held = flag_timer == 6'(FLAG_HOLD_CYCLES);
    wire [9:0] short_error = (count > SHORT_TARGET) ? count - SHORT_TARGET : SHORT_TARGET - count;
    wire [9:0] long_error = (count > LONG_TARGET) ? count - LONG_TARGET : LONG_TARGET - count;

    // neighbour candidates in the order centre, below, above
    logic [5:0] candidate;
    always_comb
        case (neighbour)
            2'd1: candidate = {1'b0, search_band} - 6'd1;
            2'd2: candidate = {1'b0, search_band} + 6'd1;
            default: candidate = {1'b0, search_band};
        endcase
    wire candidate_valid = candidate <= 6'd31;
    wire [4:0] kept = (count > SHORT_TARGET) ? search_band : trial_band;

    // a window left running by a restart is dropped
    assign measure_abort = state == S_IDLE || state == S_PRESET;

    always_ff @(posedge clk62 or negedge reset_n)
        if (!reset_n) begin
            state <= S_PRESET;
            preset <= 1'b1;
            wait_timer <= '0;
            search_bit <= 3'd4;
            search_band <= '0;
            trial_band <= '0;
            chosen_band <= '0;
            neighbour <= '0;
            best_error <= '1;
            search_done <= 1'b0;
            good_windows <= '0;
            locked <= 1'b0;
            flag_timer <= '0;
            lock_lost <= 1'b0;
            window_fault <= 1'b0;
            measure_request <= 1'b0;
            measure_long <= 1'b0;
            restart_trim <= 1'b0;
        end else begin
            if (measure_done) measure_request <= 1'b0;
            restart_trim <= 1'b0;
            if (clear_lost) lock_lost <= 1'b0;
            if (clear_fault) window_fault <= 1'b0;

            // window flags, counted from preset release
            if (preset || !(vhi_s || vlo_s)) flag_timer <= '0;
            else if (!flag_held) flag_timer <= flag_timer + 6'd1;

            if (!ctrl_enable) begin
                state <= S_IDLE;
                preset <= 1'b1;
                locked <= 1'b0;
                good_windows <= '0;
                restart_trim <= 1'b1;
            end else if (restart_request) begin
                state <= S_PRESET;
                preset <= 1'b1;
                locked <= 1'b0;
                good_windows <= '0;
                wait_timer <= '0;
                restart_trim <= 1'b1;
            end else
                case (state)
                    S_IDLE: begin
                        state <= S_PRESET;
                        wait_timer <= '0;
                        measure_request <= 1'b0;
                    end

                    S_PRESET:
                        if (wait_timer == 7'(PRESET_CYCLES - 1)) begin
                            measure_request <= 1'b0;
                            wait_timer <= '0;
                            search_done <= 1'b0;
                            if (ctrl_override) state <= S_RELEASE;
                            else begin
                                search_bit <= 3'd4;
                                search_band <= '0;
                                trial_band <= 5'b10000;
                                state <= S_SEARCH;
                            end
                        end else wait_timer <= wait_timer + 7'd1;

                    // binary search, one bit per short window
                    S_SEARCH:
                        if (ctrl_override) state <= S_RELEASE;
                        else if (measure_done) begin
                            search_band <= kept;
                            wait_timer <= '0;
                            if (search_bit == 3'd0) begin
                                neighbour <= 2'd0;
                                best_error <= '1;
                                trial_band <= kept;
                                chosen_band <= kept;
                                state <= S_NEIGHBOUR;
                            end else begin
                                search_bit <= search_bit - 3'd1;
                                trial_band <= kept | (5'b00001 << (search_bit - 3'd1));
                            end
                        end else if (measure_idle) begin
                            if (wait_timer == 7'(SETTLE_CYCLES)) begin
                                measure_long <= 1'b0;
                                measure_request <= 1'b1;
                            end else wait_timer <= wait_timer + 7'd1;
                        end

                    // nearest of the chosen band and its two neighbours, long windows
                    S_NEIGHBOUR:
                        if (ctrl_override) state <= S_RELEASE;
                        else if (measure_done || !candidate_valid) begin
                            if (measure_done && long_error < best_error) begin
                                best_error <= long_error;
                                chosen_band <= trial_band;
                            end
                            wait_timer <= '0;
                            if (neighbour == 2'd2) state <= S_RELEASE;
                            else neighbour <= neighbour + 2'd1;
                        end else if (measure_idle) begin
                            trial_band <= candidate[4:0];
                            if (wait_timer == 7'(SETTLE_CYCLES)) begin
                                measure_long <= 1'b1;
                                measure_request <= 1'b1;
                            end else wait_timer <= wait_timer + 7'd1;
                        end

                    S_RELEASE:
                        // wait out a window still running from the search
                        if (measure_idle) begin
                            search_done <= !ctrl_override;
                            preset <= 1'b0;
                            good_windows <= '0;
                            state <= S_TRACK;
                        end

                    // lock detection and loss of lock
                    S_TRACK:
                        if (flag_held || (locked && measure_done && short_error >= 10'd2)) begin
                            if (locked) lock_lost <= 1'b1;
                            if (flag_held) window_fault <= 1'b1;
                            locked <= 1'b0;
                            good_windows <= '0;
                            flag_timer <= '0;
                            if (!ctrl_hold) begin
                                preset <= 1'b1;
                                wait_timer <= '0;
                                restart_trim <= 1'b1;
                                state <= S_PRESET;
                            end
                        end else if (measure_done) begin
                            if (short_error <= 10'd1) begin
                                if (good_windows == 2'd2) locked <= 1'b1;
                                else good_windows <= good_windows + 2'd1;
                            end else good_windows <= '0;
                        end else if (measure_idle) begin
                            measure_long <= 1'b0;
                            measure_request <= 1'b1;
                        end

                    default: state <= S_IDLE;
                endcase
        end

    // band in use
    always_ff @(posedge clk62 or negedge reset_n)
        if (!reset_n) band <= '0;
        else if (state == S_SEARCH || state == S_NEIGHBOUR) band <= trial_band;
        else if (ctrl_override) band <= band_override;
        else band <= chosen_band;

    // sign-sign trim
    logic signed [4:0] code;
    logic [4:0] trim_phase;
    logic [15:0] limit_history;
    logic [4:0] limit_steps;
    wire trim_running = ctrl_trim && !preset && !code_forced;

    // decisions are made 17 and then 15 cycles apart, so that they fall in alternate chop states, because the
    // sensor's chop toggles on every falling clk62 edge. An even spacing would always read the same state and
    // turn the residual chop ripple into an offset.
    wire decide = trim_phase == 5'd0 || trim_phase == 5'd17;

    logic signed [4:0] code_next;
    always_comb begin
        code_next = code;
        if (code_write) code_next = code_forced_value;
        else if (trim_running && decide) begin
            if (sense_s ^ ctrl_polarity) code_next = (code == CODE_MIN) ? code : code - 5'sd1;
            else code_next = (code == CODE_MAX) ? code : code + 5'sd1;
        end
    end

    // a step counts against the range only where the code stands at an end and the sensor asks past it, so a loop
    // alternating between 14 and 15 at a null inside the range raises no failure
    wire step_down = sense_s ^ ctrl_polarity;
    wire past_end = (step_down && code == CODE_MIN) || (!step_down && code == CODE_MAX);

    always_comb begin
        limit_steps = '0;
        for (int i = 0; i < 16; i++) limit_steps = limit_steps + {4'b0, limit_history[i]};
    end

    always_ff @(posedge clk62 or negedge reset_n)
        if (!reset_n) begin
            code <= '0;
            cp <= '0;
            cn <= '0;
            trim_phase <= 5'd1;
            limit_history <= '0;
            cal_fail <= 1'b0;
        end else begin
            code <= code_next;
            cp <= (code_next > 0) ? code_next[3:0] : 4'd0;
            cn <= (code_next < 0) ? 4'(-code_next) : 4'd0;

            if (restart_trim) begin
                limit_history <= '0;
                cal_fail <= 1'b0;
            end else if (trim_running && decide) begin
                limit_history <= {limit_history[14:0], past_end};
                cal_fail <= limit_steps + {4'b0, past_end} - {4'b0, limit_history[15]} >= 5'd8;
            end

            if (!trim_running) trim_phase <= 5'd1;
            else trim_phase <= trim_phase + 5'd1;
        end

    // read port
    always_ff @(posedge clk62 or negedge reset_n)
        if (!reset_n) reg_rdata <= '0;
        else
            case (reg_addr)
                ADDR_CTRL: reg_rdata <= {2'b00, ctrl_hold, ctrl_override, ctrl_polarity, ctrl_trim, 1'b0, ctrl_enable};
                ADDR_STATUS: reg_rdata <= {preset, window_fault, search_done, vlo_s, vhi_s, cal_fail, lock_lost, locked};
                ADDR_BAND: reg_rdata <= {3'b000, band};
                ADDR_CODE: reg_rdata <= {code_forced, {2{code[4]}}, code};
                ADDR_COUNT_LOW: reg_rdata <= count[7:0];
                ADDR_COUNT_HIGH: reg_rdata <= {6'b000000, count[9:8]};
                default: reg_rdata <= '0;
            endcase

endmodule
