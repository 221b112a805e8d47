// ----------------------------------------------------------------------
// esk_lock.sv    Lock and loss-of-lock detection
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module esk_lock (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic               arm,
    input  logic               smooth,
    input  logic               blank,
    input  logic signed [11:0] error,
    input  logic [5:0]         code,
    input  logic [6:0]         fine_code,
    output logic               lock,
    output logic               lost,
    output logic               code_saturated,
    output logic               fine_at_rail
);

    localparam int GOOD_CYCLES      = 128;
    localparam int SATURATED_CYCLES = 16;
    localparam int RAIL_CYCLES      = 256;

    typedef enum logic {
        UNLOCKED,
        LOCKED
    } lock_state_t;

    lock_state_t state;
    logic [6:0]  good_count;
    logic [3:0]  saturated_count;
    logic [7:0]  rail_count;
    logic        good;

    // Mean of eight
    // With smooth set a sample is good when the sum of the last eight
    // errors is within eight codes, so that isolated wide codes do not
    // restart the count.
    logic [7:0][11:0]   history;
    logic signed [14:0] sum;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            sum     <= '0;
        end else begin
            history <= {history[6:0], error};
            sum     <= sum + 15'(error) - 15'($signed(history[7]));
        end
    end

    // Sample classes, error in 1/64 step
    assign good           = smooth ? (sum >= -15'sd512) && (sum <= 15'sd512)
                                   : (error >= -12'sd64) && (error <= 12'sd64);
    assign code_saturated = (code == 6'd0) || (code == 6'd32);
    assign fine_at_rail   = (fine_code == 7'd0) || (fine_code == 7'd64);

    // Detector
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= UNLOCKED;
            good_count      <= '0;
            saturated_count <= '0;
            rail_count      <= '0;
            lost            <= 1'b0;
        end else if (!arm) begin
            state           <= UNLOCKED;
            good_count      <= '0;
            saturated_count <= '0;
            rail_count      <= '0;
            lost            <= 1'b0;
        end else begin
            lost <= 1'b0;
            case (state)
                UNLOCKED: begin
                    if (!good)
                        good_count <= '0;
                    else if (good_count == 7'(GOOD_CYCLES - 1)) begin
                        good_count <= '0;
                        state      <= LOCKED;
                    end else
                        good_count <= good_count + 7'd1;
                end

                LOCKED: begin
                    saturated_count <= code_saturated && !blank ? saturated_count + 4'd1 : 4'd0;
                    rail_count      <= fine_at_rail ? rail_count + 8'd1 : 8'd0;
                    if ((code_saturated && !blank && saturated_count == 4'(SATURATED_CYCLES - 1))
                        || (fine_at_rail && rail_count == 8'(RAIL_CYCLES - 1))) begin
                        saturated_count <= '0;
                        rail_count      <= '0;
                        lost            <= 1'b1;
                        state           <= UNLOCKED;
                    end
                end

                default: state <= UNLOCKED;
            endcase
        end
    end

    assign lock = state == LOCKED;

endmodule
