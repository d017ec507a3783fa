// ============================================================================
// cal_fsm.sv : successive-approximation search of the IIP2 body code
// ============================================================================
`timescale 1ns/1ps

module cal_fsm #(
  parameter int SETTLE_CYCLES    = 32,
  parameter int AUTOZERO_CYCLES  = 128,
  parameter int BLOCKER_CYCLES   = 128
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       START,
  input  logic       DET_OUT,
  output logic [5:0] CODE,
  output logic       BLK_ON,
  output logic       DET_AZ,
  output logic       DET_CLK,
  output logic       DONE
);

  localparam int LONGEST = (SETTLE_CYCLES > AUTOZERO_CYCLES)
                         ? ((SETTLE_CYCLES > BLOCKER_CYCLES) ? SETTLE_CYCLES : BLOCKER_CYCLES)
                         : ((AUTOZERO_CYCLES > BLOCKER_CYCLES) ? AUTOZERO_CYCLES : BLOCKER_CYCLES);
  localparam int COUNT_BITS = $clog2(LONGEST);

  localparam logic [5:0] RESET_CODE = 6'd32;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    AUTOZERO,
    BLOCKER,
    DECIDE,
    FINISHED
  } state_t;

  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic [2:0]            bit_index;
  logic                  start_last;
  logic                  start_edge;

  assign start_edge = START && !start_last;

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  // Every output is a register of its own, so DET_CLK and BLK_ON never glitch
  // while the state changes.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state      <= IDLE;
      count      <= '0;
      bit_index  <= 3'd5;
      start_last <= 1'b0;
      CODE       <= RESET_CODE;
      BLK_ON     <= 1'b0;
      DET_AZ     <= 1'b1;
      DET_CLK    <= 1'b0;
      DONE       <= 1'b0;
    end else begin
      start_last <= START;

      case (state)

        // Wait for a start
        IDLE, FINISHED: begin
          if (start_edge) begin
            state     <= SETTLE;
            count     <= COUNT_BITS'(SETTLE_CYCLES - 1);
            bit_index <= 3'd5;
            CODE      <= RESET_CODE;
            DONE      <= 1'b0;
          end
        end

        // Bodies settle to the trial code
        SETTLE: begin
          if (count == '0) begin
            state <= AUTOZERO;
            count <= COUNT_BITS'(AUTOZERO_CYCLES - 1);
          end else begin
            count <= count - 1'b1;
          end
        end

        // Detector auto-zero, blocker off
        AUTOZERO: begin
          if (count == '0) begin
            state  <= BLOCKER;
            count  <= COUNT_BITS'(BLOCKER_CYCLES - 1);
            DET_AZ <= 1'b0;
            BLK_ON <= 1'b1;
          end else begin
            count <= count - 1'b1;
          end
        end

        // Blocker on, low-pass settles
        BLOCKER: begin
          if (count == '0) begin
            state   <= DECIDE;
            DET_CLK <= 1'b1;
          end else begin
            count <= count - 1'b1;
          end
        end

        // Comparator decides. DET_OUT is read one clock after DET_CLK rose,
        // which leaves the comparator and its latch a whole period to resolve.
        DECIDE: begin
          DET_CLK <= 1'b0;
          BLK_ON  <= 1'b0;
          DET_AZ  <= 1'b1;
          if (DET_OUT)
            CODE[bit_index] <= 1'b0;
          if (bit_index == 3'd0) begin
            state <= FINISHED;
            DONE  <= 1'b1;
          end else begin
            state               <= SETTLE;
            count               <= COUNT_BITS'(SETTLE_CYCLES - 1);
            bit_index           <= bit_index - 1'b1;
            CODE[bit_index - 1] <= 1'b1;
          end
        end

        default: begin
          state   <= IDLE;
          BLK_ON  <= 1'b0;
          DET_AZ  <= 1'b1;
          DET_CLK <= 1'b0;
        end

      endcase
    end
  end

endmodule
