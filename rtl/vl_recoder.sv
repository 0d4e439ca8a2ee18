module vl_recoder (
  input  logic [7:0] code,
  input  logic       update,
  input  logic       reset_n,
  input  logic       pd,
  output logic [8:1] up,
  output logic [8:1] dn
);

  logic       sign;
  logic [8:1] up_next;
  logic [8:1] dn_next;
  logic [8:1] up_held;
  logic [8:1] dn_held;

  assign sign = code[7];

  // each segment pairs one code bit with the sign bit
  always_comb begin
    for (int k = 1; k <= 7; k++) begin
      up_next[k] = sign & code[7-k];
      dn_next[k] = ~sign & ~code[7-k];
    end
    up_next[8] = sign;
    dn_next[8] = ~sign;
  end

  // reset parks every leg at vcm
  always_ff @(posedge update or negedge reset_n) begin
    if (!reset_n) begin
      up_held <= '0;
      dn_held <= '0;
    end else begin
      up_held <= up_next;
      dn_held <= dn_next;
    end
  end

  // power-down parks the legs and keeps the register, so the last code returns when pd falls
  assign up = pd ? '0 : up_held;
  assign dn = pd ? '0 : dn_held;

endmodule
