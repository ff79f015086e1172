// ==============================================================================
// rt_seq.sv  break-before-make sequencer of the test bus
// ==============================================================================

module rt_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] sel,
    input  logic       obs_en,
    input  logic       force_en,
    output logic [3:0] ch_on,
    output logic       buf_en,
    output logic       force_on
);

    localparam int DEAD       = 2;
    localparam int COUNT_BITS = $clog2(DEAD + 2);

    typedef enum logic [1:0] {
        IDLE    = 2'd0,
        OBSERVE = 2'd1,
        FORCE   = 2'd2
    } mode_t;

    // ------------------------------------------------------------------------
    // Request register
    // ------------------------------------------------------------------------

    // Incoming state. The channel number is taken as it stands, also in idle,
    // where it selects nothing: masked by obs_en, leaving observe would change
    // the mode and channel compares at once, and two falling inputs of one gate
    // stack kick its inner node below vss (thin-oxide stress at -40 C).
    mode_t      next_mode;
    logic [1:0] next_sel;

    always_comb begin
        if (!obs_en)
            next_mode = IDLE;
        else if (force_en)
            next_mode = FORCE;
        else
            next_mode = OBSERVE;

        next_sel = sel;
    end

    mode_t      request_mode;
    logic [1:0] request_sel;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            request_mode <= IDLE;
            request_sel  <= 2'd0;
        end else begin
            request_mode <= next_mode;
            request_sel  <= next_sel;
        end
    end

    // ------------------------------------------------------------------------
    // Change detect and dead time
    // ------------------------------------------------------------------------

    logic [COUNT_BITS-1:0] elapsed;
    logic [COUNT_BITS-1:0] elapsed_next;
    logic                  changed;
    logic                  make;

    // The old state is cleared on the edge that registers the new request.
    // A change during the dead time restarts the count, so the new state
    // waits DEAD cycles after the last edge on which any output fell.
    assign changed      = (next_mode != request_mode) || (next_sel != request_sel);
    assign elapsed_next = changed           ? '0      :
                          (elapsed == DEAD) ? elapsed :
                                              elapsed + 1'b1;
    assign make         = (elapsed_next == DEAD);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            elapsed <= '0;
        else
            elapsed <= elapsed_next;
    end

    // ------------------------------------------------------------------------
    // Output register
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ch_on    <= 4'b0000;
            buf_en   <= 1'b0;
            force_on <= 1'b0;
        end else if (make) begin
            ch_on    <= (request_mode == IDLE) ? 4'b0000 : 4'b0001 << request_sel;
            buf_en   <= (request_mode == OBSERVE);
            force_on <= (request_mode == FORCE);
        end else begin
            // Break: the buffer stays on only for a channel change in observe
            ch_on    <= 4'b0000;
            buf_en   <= buf_en && (next_mode == OBSERVE);
            force_on <= 1'b0;
        end
    end

endmodule
