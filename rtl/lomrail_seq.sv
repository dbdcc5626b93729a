// lomrail sampler sequencer

module lomrail_seq #(
    parameter int WAKE = 8,
    parameter int TRACK = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic done,
    input  logic duty,
    output logic sample,
    output logic pd,
    output logic ready
);

  localparam int COUNT_BITS = $clog2(WAKE > TRACK ? WAKE : TRACK);

  typedef enum logic [1:0] {
    IDLE,
    WAKE_UP,
    HOLD
  } state_t;

  state_t state;
  logic [COUNT_BITS-1:0] count;
  logic duty_mode;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      duty_mode <= 1'b0;
      sample <= 1'b0;
      pd <= 1'b1;
      ready <= 1'b0;
    end else begin
      case (state)

        // Take a request and read the mode, then track
        IDLE:
          if (start) begin
            // The buffer needs the long wake only if it was powered down
            count <= pd ? COUNT_BITS'(WAKE - 1) : COUNT_BITS'(TRACK - 1);
            duty_mode <= duty;
            pd <= 1'b0;
            sample <= 1'b1;
            state <= WAKE_UP;
          end

        // Track until the count runs out, then hold
        WAKE_UP:
          if (count == '0) begin
            sample <= 1'b0;
            ready <= 1'b1;
            state <= HOLD;
          end else begin
            count <= count - 1'b1;
          end

        // Keep the held value until the converter is done
        HOLD:
          if (done) begin
            ready <= 1'b0;
            pd <= duty_mode;
            sample <= !duty_mode;
            state <= IDLE;
          end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
