// vescel_counter: gated frequency counter for the Vescel test mode (architecture section 5).
//
// ref_clk (100 MHz from the bench) times a settle delay of SETTLE cycles (the servo and the
// oscillator start) and then a window of exactly WINDOW (M) cycles, during which gate_ref is
// high. gate_ref is synchronised into the osc_clk domain by two flops; osc_clk rising edges
// are counted there while the synchronised gate is high. When the gate has fallen the osc
// domain freezes its count and raises req; the ref domain synchronises req by two flops,
// captures the (then stable) count into `count`, raises `done` and answers with ack, which
// the osc domain synchronises and drops req with (four-phase handshake, one measurement
// after each reset). If no req arrives within TIMEOUT ref cycles after the window (oscillator
// dead or far too slow), done rises with count = 0, which the Python post-script rejects.
//
// count = round(M * f_osc / f_ref) +- 1; saturates at 16'hFFFF.
// Asynchronous active-low reset on every flop; the osc domain's reset is released through
// its own two-flop synchroniser. Every output is 0 from reset until done.
`timescale 1ns/1ps

module vescel_counter #(
    parameter int unsigned SETTLE  = 20,   // ref cycles before the window opens (200 ns at 100 MHz: the
                                           // oscillator starts in a few cycles, the NIC turns off in ns)
    parameter int unsigned WINDOW  = 100,  // M: ref cycles the window is open (1 us at 100 MHz)
    parameter int unsigned TIMEOUT = 64    // ref cycles to wait for the osc domain's req
) (
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        osc_clk,
    output logic [15:0] count,
    output logic        done
);

    // ---------------------------------------------------------------- ref domain
    localparam int unsigned TMAX = (SETTLE > WINDOW) ? ((SETTLE > TIMEOUT) ? SETTLE : TIMEOUT)
                                                     : ((WINDOW > TIMEOUT) ? WINDOW : TIMEOUT);
    localparam int TW = (TMAX < 2) ? 1 : $clog2(TMAX);

    typedef enum logic [1:0] {S_SETTLE, S_WINDOW, S_WAIT, S_DONE} ref_state_t;

    ref_state_t     state;
    logic [TW-1:0]  timer;
    logic           gate_ref;      // high for exactly WINDOW ref cycles
    logic           ack_ref;       // handshake answer to the osc domain
    logic [1:0]     req_sync;      // req synchronised into the ref domain
    logic [15:0]    count_osc;     // osc-domain count: read only while req is high (stable)
    logic           req_osc;       // osc domain: count frozen and ready

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) req_sync <= 2'b00;
        else        req_sync <= {req_sync[0], req_osc};
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= S_SETTLE;
            timer    <= '0;
            gate_ref <= 1'b0;
            ack_ref  <= 1'b0;
            count    <= 16'd0;
            done     <= 1'b0;
        end else begin
            case (state)
                S_SETTLE: begin
                    if (timer == TW'(SETTLE - 1)) begin
                        state    <= S_WINDOW;
                        timer    <= '0;
                        gate_ref <= 1'b1;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end
                S_WINDOW: begin
                    if (timer == TW'(WINDOW - 1)) begin
                        state    <= S_WAIT;
                        timer    <= '0;
                        gate_ref <= 1'b0;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end
                S_WAIT: begin
                    if (req_sync[1]) begin
                        count   <= count_osc;      // frozen since before req rose
                        done    <= 1'b1;
                        ack_ref <= 1'b1;
                        state   <= S_DONE;
                    end else if (timer == TW'(TIMEOUT - 1)) begin
                        count <= 16'd0;            // no oscillator: a zero count, never a stale one
                        done  <= 1'b1;
                        state <= S_DONE;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end
                default: ;                         // S_DONE: hold until reset
            endcase
        end
    end

    // ---------------------------------------------------------------- osc domain
    typedef enum logic [1:0] {O_IDLE, O_COUNT, O_REQ, O_END} osc_state_t;

    logic [1:0]  rst_osc_sync;     // reset release synchroniser
    logic        rst_osc_n;
    logic [1:0]  gate_sync;        // gate_ref synchronised into the osc domain
    logic [1:0]  ack_sync;         // ack_ref synchronised into the osc domain
    osc_state_t  ostate;

    always_ff @(posedge osc_clk or negedge rst_n) begin
        if (!rst_n) rst_osc_sync <= 2'b00;
        else        rst_osc_sync <= {rst_osc_sync[0], 1'b1};
    end
    assign rst_osc_n = rst_osc_sync[1];

    always_ff @(posedge osc_clk or negedge rst_osc_n) begin
        if (!rst_osc_n) begin
            gate_sync <= 2'b00;
            ack_sync  <= 2'b00;
        end else begin
            gate_sync <= {gate_sync[0], gate_ref};
            ack_sync  <= {ack_sync[0], ack_ref};
        end
    end

    always_ff @(posedge osc_clk or negedge rst_osc_n) begin
        if (!rst_osc_n) begin
            ostate    <= O_IDLE;
            count_osc <= 16'd0;
            req_osc   <= 1'b0;
        end else begin
            case (ostate)
                O_IDLE: if (gate_sync[1]) begin
                    ostate    <= O_COUNT;
                    count_osc <= 16'd1;            // this edge already saw the gate high
                end
                O_COUNT: begin
                    if (gate_sync[1]) begin
                        if (count_osc != 16'hFFFF) count_osc <= count_osc + 16'd1;
                    end else begin
                        ostate  <= O_REQ;          // count frozen from here on
                        req_osc <= 1'b1;
                    end
                end
                O_REQ: if (ack_sync[1]) begin
                    ostate  <= O_END;
                    req_osc <= 1'b0;
                end
                default: ;                         // O_END: hold until reset
            endcase
        end
    end

endmodule
