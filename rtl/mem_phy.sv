// Memory-side read PHY

module mem_phy (
  input  logic         clk,
  input  logic         ck2,
  input  logic         rst_n,
  input  logic [2:0]   sb_cmd,
  input  logic [127:0] tx_data,
  output logic         tx_take,
  output logic         tx_en,
  output logic [35:0]  tx_q
);

  // Sideband commands
  localparam logic [2:0] CMD_ON    = 3'd1;
  localparam logic [2:0] CMD_BURST = 3'd2;
  localparam logic [2:0] CMD_PRBS  = 3'd3;
  localparam logic [2:0] CMD_DATA  = 3'd4;
  localparam logic [2:0] CMD_IDLE  = 3'd5;

  // Bit 0 of every word leaves first
  localparam logic [15:0] PREAMBLE_WORD = 16'h5555;
  localparam logic [15:0] SYNC_WORD     = 16'hf0b4;

  // The strobe runs on after the last word until the host has read it
  localparam int DRAIN_WORDS = 32;

  typedef enum logic [2:0] {
    OFF, QUIET, PREAMBLE, SYNC, PAYLOAD, TAIL, DRAIN
  } state_t;

  state_t       state;
  logic [5:0]   count;
  logic         burst;
  logic         from_host;
  logic [7:0]   prbs_step;
  logic [127:0] prbs_word;
  logic [143:0] word;

  // Payload generators
  for (genvar lane = 0; lane < 8; lane++) begin : gen_prbs
    prbs7_gen #(.SEED(7'(8 * lane + 5))) u_prbs (
      .clk   (clk),
      .rst_n (rst_n),
      .step  (prbs_step[lane]),
      .word  (prbs_word[16*lane +: 16])
    );
  end

  assign prbs_step = {8{(state == PAYLOAD && !from_host) || state == TAIL}};
  assign tx_take   = state == PAYLOAD && from_host;

  // Build the next word
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= OFF;
      count     <= '0;
      burst     <= 1'b0;
      from_host <= 1'b0;
      tx_en     <= 1'b0;
      word      <= '0;
    end else begin
      // Strobe lane toggles whenever the data lanes carry a burst
      word[143:128] <= (state == OFF || state == QUIET) ? 16'h0000 : PREAMBLE_WORD;
      for (int lane = 0; lane < 8; lane++) begin
        case (state)
          PREAMBLE: word[16*lane +: 16] <= PREAMBLE_WORD;
          SYNC:     word[16*lane +: 16] <= SYNC_WORD;
          PAYLOAD:  word[16*lane +: 16] <= from_host ? tx_data[16*lane +: 16] : prbs_word[16*lane +: 16];
          TAIL:     word[16*lane +: 16] <= prbs_word[16*lane +: 16];
          default:  word[16*lane +: 16] <= 16'h0000;
        endcase
      end

      // Step through the burst
      count <= count + 6'd1;
      case (state)
        PREAMBLE: begin
          if (count == 6'd3) begin
            state <= SYNC;
            count <= '0;
          end
        end
        SYNC: begin
          count <= '0;
          if (burst) state <= TAIL;
          else       state <= PAYLOAD;
        end
        TAIL: begin
          if (count == 6'd1) state <= QUIET;
        end
        DRAIN: begin
          if (count == 6'(DRAIN_WORDS - 1)) begin
            state <= OFF;
            tx_en <= 1'b0;
          end
        end
        default: ;
      endcase

      // Take a command, which overrides the step above
      case (sb_cmd)
        CMD_ON: begin
          tx_en <= 1'b1;
          if (state == OFF || state == DRAIN) state <= QUIET;
        end
        CMD_BURST, CMD_PRBS, CMD_DATA: begin
          tx_en     <= 1'b1;
          state     <= PREAMBLE;
          count     <= '0;
          burst     <= sb_cmd == CMD_BURST;
          from_host <= sb_cmd == CMD_DATA;
        end
        CMD_IDLE: begin
          if (state != OFF) begin
            state <= DRAIN;
            count <= '0;
          end
        end
        default: ;
      endcase
    end
  end

  mem_serializer #(.LANES(9)) u_serializer (
    .clk   (clk),
    .ck2   (ck2),
    .rst_n (rst_n),
    .word  (word),
    .tx_q  (tx_q)
  );

endmodule
