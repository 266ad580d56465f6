// Calibration replicas and comparator

module zcal_model (
  input  logic       cmp_clk,
  input  logic [5:0] cmp_trim,
  input  logic [1:0] cmp_sel,
  input  logic [2:0] rep_on,
  input  logic [5:0] rep_trim_p,
  input  logic [5:0] rep_trim_n,
  output logic       cmp_out
);
  import model_params::*;

  real rref_ohm;

  initial begin
    load_plusarg();
    if (!$value$plusargs("rref_ohm=%f", rref_ohm)) rref_ohm = 300.0;
    assert (finite(rref_ohm) && rref_ohm > 0.0) else $fatal(1, "zcal_model: bad +rref_ohm");
    $display("zcal_model: reference %.1f ohm", rref_ohm);
    cmp_out = 1'b0;
  end

  // Voltage that the comparator select puts on inp
  function automatic real selected_node();
    real up_siemens, down_siemens;
    up_siemens = 1.0 / replica_up_ohm[rep_trim_p];
    down_siemens = 1.0 / replica_down_ohm[rep_trim_n];
    case (cmp_sel)
      2'b01: return rep_on[0] ? vdd * up_siemens / (up_siemens + 1.0 / rref_ohm) : 0.0;
      2'b10: begin
        // A node with neither replica on is taken as discharged
        if (!rep_on[1] && !rep_on[2]) return 0.0;
        return vdd * (rep_on[1] ? up_siemens : 0.0)
               / ((rep_on[1] ? up_siemens : 0.0) + (rep_on[2] ? down_siemens : 0.0));
      end
      default: return vref;
    endcase
  endfunction

  // Decide on every rising comparator clock
  always @(posedge cmp_clk) begin
    real node, decision;
    assert (!$isunknown({cmp_trim, cmp_sel, rep_on, rep_trim_p, rep_trim_n}))
      else $fatal(1, "zcal_model: unknown calibration input");
    node = selected_node();
    decision = node - vref + cmp_offset_v[cmp_trim];
    assert (finite(node) && finite(decision)) else $fatal(1, "zcal_model: non-finite node voltage");
    cmp_out <= decision > 0.0;
  end

endmodule
