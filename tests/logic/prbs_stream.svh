// PRBS7 reference, x^7 + x^6 + 1, bit 0 of the state the latest bit;
// returns {next state, sixteen bits with bit 0 first}
function automatic logic [22:0] prbs_step(input logic [6:0] state);
  logic [15:0] word;
  logic next;
  for (int j = 0; j < 16; j++) begin
    next = state[6] ^ state[5];
    state = {state[5:0], next};
    word[j] = next;
  end
  return {state, word};
endfunction
