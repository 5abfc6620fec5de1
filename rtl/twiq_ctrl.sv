`timescale 1ns / 1ps

module twiq_ctrl #(
    // the schematic corrector narrows i to q as the code rises, so sense high steps the code up
    parameter bit TRIM_POLARITY = 1'b1,
    // clk62 cycles of preset hold after reset, at most 128
    parameter int PRESET_CYCLES = 64,
    // clk62 cycles after a sensor mode change before its decisions are valid, at most 60
    parameter int MODE_WAIT = 16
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
    output logic [1:0] mode,
    output logic [3:0] ti,
    output logic       ti_sign,
    output logic [3:0] tq,
    output logic       tq_sign,
    output logic       locked,
    output logic [2:0] trim_fail,
    output logic [7:0] reg_rdata
);

    // register addresses
    localparam logic [3:0] ADDR_CTRL = 4'h0;
    localparam logic [3:0] ADDR_STATUS = 4'h1;
    localparam logic [3:0] ADDR_BAND = 4'h2;
    localparam logic [3:0] ADDR_CODE = 4'h3;
    localparam logic [3:0] ADDR_COUNT_LOW = 4'h4;
    localparam logic [3:0] ADDR_COUNT_HIGH = 4'h5;
    localparam logic [3:0] ADDR_CODE_I = 4'h6;
    localparam logic [3:0] ADDR_CODE_Q = 4'h7;
    localparam logic [3:0] ADDR_TRIM = 4'h8;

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

    // trims in the order of their turns
    localparam int TRIM_I = 0;
    localparam int TRIM_Q = 1;
    localparam int TRIM_ALPHA = 2;

    function automatic int trim_index(input logic [3:0] address);
        case (address)
            ADDR_CODE_I: return TRIM_I;
            ADDR_CODE_Q: return TRIM_Q;
            default: return TRIM_ALPHA;
        endcase
    endfunction

    // control register
    logic ctrl_enable, ctrl_trim, ctrl_polarity, ctrl_override, ctrl_hold;
    logic [4:0] band_override;
    logic [2:0] code_forced, code_write;
    logic signed [4:0] code_forced_value;
    logic restart_request;
    logic clear_lost, clear_fault;

    always_ff @(posedge clk62 or negedge reset_n)
        if (!reset_n) begin
            ctrl_enable <= 1'b1;
            ctrl_trim <= 1'b1;
            ctrl_polarity <= TRIM_POLARITY;
            ctrl_override <= 1'b0;
            ctrl_hold <= 1'b0;
            band_override <= '0;
            code_forced <= '0;
            code_forced_value <= '0;
            restart_request <= 1'b0;
            code_write <= '0;
            clear_lost <= 1'b0;
            clear_fault <= 1'b0;
        end else begin
            restart_request <= 1'b0;
            code_write <= '0;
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
                    ADDR_CODE, ADDR_CODE_I, ADDR_CODE_Q: begin
                        code_forced[trim_index(reg_addr)] <= reg_wdata[7];
                        code_forced_value <= (reg_wdata[4:0] == 5'b10000) ? CODE_MIN : reg_wdata[4:0];
                        code_write[trim_index(reg_addr)] <= reg_wdata[7];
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

    // sign-sign trims, one at a time
    logic signed [4:0] code [0:2];
    logic signed [4:0] code_next [0:2];
    logic [15:0] limit_history [0:2];
    logic [4:0] limit_steps [0:2];
    logic [1:0] turn;
    logic [5:0] turn_timer;
    logic stepping;
    logic [3:0] step_phase;
    logic first_up, first_down;
    logic moved_up, moved_down;
    wire trim_running = ctrl_trim && state != S_IDLE && state != S_PRESET && code_forced != 3'b111;

    // the next turn skips a forced code
    logic [1:0] turn_next;
    always_comb begin
        turn_next = turn;
        for (int i = 1; i <= 3; i++)
            if (turn_next == turn && !code_forced[(32'(turn) + i) % 3]) turn_next = 2'((32'(turn) + i) % 3);
    end

    // a positive pair code shortens i to ib (q to qb) at tt, ss and ff in the pair trim fit (make pair-fit), so
    // sense high steps a pair code up
    wire polarity = (turn == 2'(TRIM_ALPHA)) ? ctrl_polarity : 1'b1;
    wire ask_up = sense_s ~^ polarity;
    // each step takes the decision of one chop state on step_phase 0 and of the other on step_phase 1, because
    // the sensor's chop state changes every clk62 cycle; the two must agree for a step, so chop ripple
    // cancels instead of reading as an offset
    wire decide = trim_running && stepping && step_phase == 4'd1 && !code_forced[turn];
    wire step_up = decide && first_up && ask_up;
    wire step_down = decide && first_down && !ask_up;
    wire at_top = code[turn] == CODE_MAX;
    wire at_bottom = code[turn] == CODE_MIN;
    wire blocked = (step_up && at_top) || (step_down && at_bottom);

    // a turn ends at its first reversal, at a step that the decisions leave undecided, or at a step that
    // the range stops
    wire turn_over = decide && (blocked || !(step_up || step_down) || (step_up && moved_down)
                                || (step_down && moved_up));

    wire [1:0] turn_following = (code_forced[turn] || turn_over) ? turn_next : turn;

    always_comb
        for (int i = 0; i < 3; i++) begin
            code_next[i] = code[i];
            if (code_write[i]) code_next[i] = code_forced_value;
            else if (turn == 2'(i) && step_up && !at_top) code_next[i] = code[i] + 5'sd1;
            else if (turn == 2'(i) && step_down && !at_bottom) code_next[i] = code[i] - 5'sd1;
        end

    always_comb
        for (int i = 0; i < 3; i++) begin
            limit_steps[i] = '0;
            for (int j = 0; j < 16; j++) limit_steps[i] = limit_steps[i] + {4'b0, limit_history[i][j]};
        end

    // sensor settling after a mode change, counted from the mode's own edge through the sense synchroniser
    localparam int TURN_WAIT = MODE_WAIT + 3;

    always_ff @(posedge clk62 or negedge reset_n)
        if (!reset_n) begin
            turn <= 2'(TRIM_I);
            turn_timer <= '0;
            stepping <= 1'b0;
            step_phase <= '0;
            first_up <= 1'b0;
            first_down <= 1'b0;
            moved_up <= 1'b0;
            moved_down <= 1'b0;
        end else if (!trim_running || restart_trim) begin
            if (restart_trim) turn <= 2'(TRIM_I);
            turn_timer <= '0;
            stepping <= 1'b0;
            step_phase <= '0;
            moved_up <= 1'b0;
            moved_down <= 1'b0;
        end else if (code_forced[turn] || turn_over) begin
            turn <= turn_next;
            turn_timer <= '0;
            stepping <= 1'b0;
            step_phase <= '0;
            moved_up <= 1'b0;
            moved_down <= 1'b0;
        end else if (!stepping) begin
            if (turn_timer == 6'(TURN_WAIT - 1)) stepping <= 1'b1;
            else turn_timer <= turn_timer + 6'd1;
        end else begin
            step_phase <= step_phase + 4'd1;
            if (step_phase == 4'd0) begin
                first_up <= ask_up;
                first_down <= !ask_up;
            end
            if (step_up) begin
                moved_up <= 1'b1;
                moved_down <= 1'b0;
            end else if (step_down) begin
                moved_up <= 1'b0;
                moved_down <= 1'b1;
            end
        end

    // codes, sensor mode and failure flags
    always_ff @(posedge clk62 or negedge reset_n)
        if (!reset_n) begin
            for (int i = 0; i < 3; i++) begin
                code[i] <= '0;
                limit_history[i] <= '0;
            end
            cp <= '0;
            cn <= '0;
            ti <= '0;
            ti_sign <= 1'b0;
            tq <= '0;
            tq_sign <= 1'b0;
            mode <= 2'b00;
            trim_fail <= '0;
        end else begin
            for (int i = 0; i < 3; i++) code[i] <= code_next[i];
            cp <= (code_next[TRIM_ALPHA] > 0) ? code_next[TRIM_ALPHA][3:0] : 4'd0;
            cn <= (code_next[TRIM_ALPHA] < 0) ? 4'(-code_next[TRIM_ALPHA]) : 4'd0;
            ti <= (code_next[TRIM_I] < 0) ? 4'(-code_next[TRIM_I]) : code_next[TRIM_I][3:0];
            ti_sign <= code_next[TRIM_I] < 0;
            tq <= (code_next[TRIM_Q] < 0) ? 4'(-code_next[TRIM_Q]) : code_next[TRIM_Q][3:0];
            tq_sign <= code_next[TRIM_Q] < 0;

            // quadrature mode whenever no pair trim has the turn
            if (!trim_running || restart_trim) mode <= 2'b00;
            else
                case (turn_following)
                    2'(TRIM_I): mode <= 2'b01;
                    2'(TRIM_Q): mode <= 2'b10;
                    default: mode <= 2'b00;
                endcase

            // a failure is a code held at either end while the sensor asks for more in 8 of its trim's last 16
            // steps; a code alternating between 14 and 15 asks back from 15 and never counts
            for (int i = 0; i < 3; i++)
                if (restart_trim) begin
                    limit_history[i] <= '0;
                    trim_fail[i] <= 1'b0;
                end else if (decide && turn == 2'(i)) begin
                    limit_history[i] <= {limit_history[i][14:0], blocked};
                    trim_fail[i] <= limit_steps[i] + {4'b0, blocked} - {4'b0, limit_history[i][15]} >= 5'd8;
                end
        end

    // read port
    always_ff @(posedge clk62 or negedge reset_n)
        if (!reset_n) reg_rdata <= '0;
        else
            case (reg_addr)
                ADDR_CTRL: reg_rdata <= {2'b00, ctrl_hold, ctrl_override, ctrl_polarity, ctrl_trim, 1'b0, ctrl_enable};
                ADDR_STATUS: reg_rdata <= {preset, window_fault, search_done, vlo_s, vhi_s, |trim_fail, lock_lost, locked};
                ADDR_BAND: reg_rdata <= {3'b000, band};
                ADDR_CODE: reg_rdata <= {code_forced[TRIM_ALPHA], {2{code[TRIM_ALPHA][4]}}, code[TRIM_ALPHA]};
                ADDR_CODE_I: reg_rdata <= {code_forced[TRIM_I], {2{code[TRIM_I][4]}}, code[TRIM_I]};
                ADDR_CODE_Q: reg_rdata <= {code_forced[TRIM_Q], {2{code[TRIM_Q][4]}}, code[TRIM_Q]};
                ADDR_TRIM: reg_rdata <= {2'b00, mode, 1'b0, trim_fail};
                ADDR_COUNT_LOW: reg_rdata <= count[7:0];
                ADDR_COUNT_HIGH: reg_rdata <= {6'b000000, count[9:8]};
                default: reg_rdata <= '0;
            endcase

endmodule
