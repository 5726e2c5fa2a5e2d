`timescale 1ns / 1ps

module pigvolt_seq #(
    parameter int SETTLE = 8,
    parameter int SAMPLE = 4,
    parameter int TIMEOUT = 32
) (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    input  logic hold0,
    input  logic hold1,
    input  logic running_d,
    output logic hdr_off,
    output logic smp_open,
    output logic ready
);

    // the state carries hdr_off and smp_open as its top bits, so both come straight from flip-flops
    localparam logic [3:0] CONTINUOUS = 4'b0000;
    localparam logic [3:0] SAMPLING   = 4'b0001;
    localparam logic [3:0] OPENED     = 4'b0100;
    localparam logic [3:0] WAKING     = 4'b0101;
    localparam logic [3:0] SETTLING   = 4'b0110;
    localparam logic [3:0] HOLDING    = 4'b1100;

    logic [3:0] state;
    logic [13:0] count;
    logic [1:0] hold_code;
    logic [1:0] sleep_sync, running_sync;
    logic sleep_seen, running;

    assign hdr_off = state[3];
    assign smp_open = state[2];
    assign sleep_seen = sleep_sync[1];
    assign running = running_sync[1];

    // synchronisers
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sleep_sync <= 2'b00;
            running_sync <= 2'b00;
        end else begin
            sleep_sync <= {sleep_sync[0], sleep};
            running_sync <= {running_sync[0], running_d};
        end

    // hold length less one: 256 * 4 ** code - 1
    function automatic logic [13:0] hold_last(input logic [1:0] code);
        return {{2{code == 2'd3}}, {2{code >= 2'd2}}, {2{code != 2'd0}}, 8'hff};
    endfunction

    logic [1:0] hold_now;
    assign hold_now = {hold1, hold0};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= CONTINUOUS;
            count <= '0;
            hold_code <= 2'd0;
            ready <= 1'b0;
        end else begin
            case (state)
                CONTINUOUS:
                    if (!running) begin
                        count <= '0;
                        ready <= 1'b0;
                    // one count more than SETTLING, which a wake enters a clock after running is seen
                    end else if (!ready) begin
                        count <= count + 1'b1;
                        if (count == 14'(SETTLE)) begin
                            count <= '0;
                            ready <= 1'b1;
                        end
                    end else if (sleep_seen) begin
                        state <= OPENED;
                    end

                OPENED: begin
                    count <= '0;
                    hold_code <= hold_now;
                    state <= sleep_seen ? HOLDING : WAKING;
                end

                // a change of hold code ends the hold at the shorter count, so the code kept is the least seen
                HOLDING:
                    if (!sleep_seen || count >= hold_last(hold_code)) begin
                        count <= '0;
                        state <= WAKING;
                    end else begin
                        count <= count + 1'b1;
                        if (hold_now < hold_code)
                            hold_code <= hold_now;
                    end

                // a core that never starts drops ready, and in sleep mode the header waits for the next wake
                WAKING:
                    if (running) begin
                        count <= '0;
                        state <= SETTLING;
                    end else if (count == 14'(TIMEOUT - 1)) begin
                        ready <= 1'b0;
                        if (sleep_seen) begin
                            count <= '0;
                            hold_code <= hold_now;
                            state <= HOLDING;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end

                SETTLING:
                    if (!running) begin
                        count <= '0;
                        state <= WAKING;
                    end else if (count == 14'(SETTLE - 1)) begin
                        count <= '0;
                        ready <= 1'b1;
                        state <= sleep_seen ? SAMPLING : CONTINUOUS;
                    end else begin
                        count <= count + 1'b1;
                    end

                SAMPLING:
                    if (!running) begin
                        count <= '0;
                        state <= WAKING;
                    end else if (!sleep_seen) begin
                        count <= '0;
                        state <= CONTINUOUS;
                    end else if (count == 14'(SAMPLE - 1)) begin
                        state <= OPENED;
                    end else begin
                        count <= count + 1'b1;
                    end

                default:
                    state <= CONTINUOUS;
            endcase
        end

endmodule
