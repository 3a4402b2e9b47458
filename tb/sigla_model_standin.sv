`timescale 1ps/1ps
// Bench stand-in for sigla_model: ideal line, an eye window in strobe phase and one in VREF code
module sigla_model_standin (
  input  logic         clk_ser,
  input  logic [63:0]  ser_data,
  input  logic         strobe_run,
  input  logic         dq_park,
  input  logic         rx_en,
  input  logic [5:0]   vref_code,
  input  logic [5:0]   delay_code,
  input  logic [1:0]   hyst_code,
  output logic [63:0]  rx_data,
  output logic         rx_valid
);

  localparam real UI_PS = 500.0;
  localparam real BASE_PS = 700.0;
  localparam real STEP_PS = 11.0;
  localparam int  PIPELINE = 3;

  int  stuck_low_dq = -1;
  int  eye_closed = 0;
  int  extra_latency_ui = 0;
  real strobe_shift_ps = 0.0;

  initial begin
    void'($value$plusargs("stuck_low_dq=%d", stuck_low_dq));
    void'($value$plusargs("eye_closed=%d", eye_closed));
    void'($value$plusargs("extra_latency_ui=%d", extra_latency_ui));
    void'($value$plusargs("strobe_shift_ps=%f", strobe_shift_ps));
  end

  // line history, newest slot at the top
  logic [255:0] line [8];
  logic [15:0]  noise = 16'hace1;
  logic [PIPELINE-1:0] valid_pipe = '0;

  always @(posedge clk_ser) begin
    real    delay_ps, phase;
    int     lag;
    logic   in_eye;
    logic [255:0] shifted;

    delay_ps = BASE_PS + strobe_shift_ps + STEP_PS * delay_code;
    lag      = $rtoi(delay_ps / UI_PS) + extra_latency_ui + 8 * PIPELINE;
    phase    = delay_ps / UI_PS - $floor(delay_ps / UI_PS);
    in_eye   = (phase > 0.2) && (phase < 0.8) && (eye_closed == 0);

    for (int dq = 0; dq < 8; dq++) begin
      shifted  = {(dq_park ? 8'd0 : ser_data[dq*8 +: 8]), line[dq][255:8]};
      line[dq] <= shifted;
      for (int k = 0; k < 8; k++) begin
        noise = {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
        if (dq == stuck_low_dq)
          rx_data[dq*8 + k] <= 1'b0;
        else if (vref_code < 6'd8)
          rx_data[dq*8 + k] <= 1'b1;
        else if (vref_code > 6'd56)
          rx_data[dq*8 + k] <= 1'b0;
        else if (!in_eye)
          rx_data[dq*8 + k] <= noise[0];
        else
          rx_data[dq*8 + k] <= shifted[248 + k - lag];
      end
    end

    valid_pipe <= {valid_pipe[PIPELINE-2:0], rx_en && strobe_run};
    rx_valid   <= valid_pipe[PIPELINE-1];
  end

endmodule
