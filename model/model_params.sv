// Model parameter reader

// A parameter file is plain text with one record a line. A numeric record is its name, the
// count of values and the values, all separated by blanks (leg_up_ohm 64 1180.2 ...). Three
// kinds of line carry text only and are skipped here: a comment starting with #, "corner NAME"
// and "source RECORD TEXT", which says where a record came from. Any other name stops the run.
//
// Response records hold one sample every ui_s / samples_per_ui seconds, starting at t = 0, in
// whole UIs, all of one length. leg_rise_v and leg_fall_v are the far-end differential change for
// one leg on main going from low to high and from high to low, measured from the level before
// the edge, at the codes pulse_trim_p and pulse_trim_n with pulse_legs legs active, and t = 0 is
// the bit boundary at the pad. Both settle to one swing S, the rise to +S and the fall to -S, so
// the last value of leg_fall_v must be exactly the negative of the last value of leg_rise_v, and
// S must be positive. The model holds each record's last value after its end. fext1_v and fext2_v
// are the far-end voltage for one UI high against a low background, minus that background, for
// aggressor pairs 1 and 2, with t = 0 at the aggressor's bit boundary at the channel input.
// duty_error_pct is the ck8 duty-cycle error in percent of its period; a positive error makes
// the UIs that start at even bit indices longer.
package model_params;

  localparam int CODES = 64;

  bit loaded;
  string loaded_path;
  real vdd, vref, ui_s, duty_error_pct;
  int samples_per_ui, pulse_legs, pulse_trim_p, pulse_trim_n;
  real replica_up_ohm[CODES], replica_down_ohm[CODES], cmp_offset_v[CODES];
  real leg_up_ohm[CODES], leg_down_ohm[CODES];
  real leg_rise_v[], leg_fall_v[], fext1_v[], fext2_v[];

  // Keep the checks and readers out of line. Inlined at every call, they made up half of the
  // C++ that Verilator compiles for each run on the model.
  function automatic bit finite(real value);
    /*verilator no_inline_task*/
    return value == value && value - value == 0.0;
  endfunction

  function automatic void check_table(string name, real values[CODES], bit positive);
    /*verilator no_inline_task*/
    foreach (values[code]) begin
      assert (finite(values[code]) && (!positive || values[code] > 0.0))
        else $fatal(1, "model_params: %s code %0d holds %g", name, code, values[code]);
    end
  endfunction

  function automatic real scalar(int fd, string name, int count);
    /*verilator no_inline_task*/
    real value;
    int status;
    assert (count == 1) else $fatal(1, "model_params: %s needs one value, not %0d", name, count);
    status = $fscanf(fd, "%f", value);
    assert (status == 1 && finite(value))
      else $fatal(1, "model_params: %s has no finite value", name);
    return value;
  endfunction

  function automatic void read_values(int fd, string name, int count, ref real values[]);
    /*verilator no_inline_task*/
    int status;
    values = new[count];
    foreach (values[i]) begin
      status = $fscanf(fd, "%f", values[i]);
      assert (status == 1 && finite(values[i]))
        else $fatal(1, "model_params: %s value %0d is missing or not finite", name, i);
    end
  endfunction

  function automatic void read_table(int fd, string name, int count, ref real codes[CODES]);
    /*verilator no_inline_task*/
    real values[];
    assert (count == CODES)
      else $fatal(1, "model_params: %s needs %0d values, not %0d", name, CODES, count);
    read_values(fd, name, count, values);
    foreach (codes[code]) codes[code] = values[code];
  endfunction

  // Read a parameter file once; later calls with the same path do nothing
  function automatic void load(string path);
    int fd, count, status;
    string name, rest;
    bit seen[string];
    string required[$] = '{"vdd", "vref", "ui_s", "samples_per_ui", "replica_up_ohm",
                           "replica_down_ohm", "cmp_offset_v", "leg_up_ohm", "leg_down_ohm",
                           "pulse_legs", "pulse_trim_p", "pulse_trim_n", "leg_rise_v",
                           "leg_fall_v", "fext1_v", "fext2_v", "duty_error_pct"};
    if (loaded) begin
      assert (path == loaded_path)
        else $fatal(1, "model_params: %s read after %s", path, loaded_path);
      return;
    end
    fd = $fopen(path, "r");
    assert (fd != 0) else $fatal(1, "model_params: cannot open %s", path);

    // Read every record
    forever begin
      if ($fscanf(fd, "%s", name) != 1) break;
      if (name.substr(0, 0) == "#" || name == "corner" || name == "source") begin
        if ($fgets(rest, fd) == 0) break;
        continue;
      end
      status = $fscanf(fd, "%d", count);
      assert (status == 1 && count > 0)
        else $fatal(1, "model_params: record %s has no count", name);
      assert (!seen.exists(name)) else $fatal(1, "model_params: record %s appears twice", name);
      seen[name] = 1;
      case (name)
        "vdd": vdd = scalar(fd, name, count);
        "vref": vref = scalar(fd, name, count);
        "ui_s": ui_s = scalar(fd, name, count);
        "duty_error_pct": duty_error_pct = scalar(fd, name, count);
        "samples_per_ui": samples_per_ui = int'(scalar(fd, name, count));
        "pulse_legs": pulse_legs = int'(scalar(fd, name, count));
        "pulse_trim_p": pulse_trim_p = int'(scalar(fd, name, count));
        "pulse_trim_n": pulse_trim_n = int'(scalar(fd, name, count));
        "replica_up_ohm": read_table(fd, name, count, replica_up_ohm);
        "replica_down_ohm": read_table(fd, name, count, replica_down_ohm);
        "cmp_offset_v": read_table(fd, name, count, cmp_offset_v);
        "leg_up_ohm": read_table(fd, name, count, leg_up_ohm);
        "leg_down_ohm": read_table(fd, name, count, leg_down_ohm);
        "leg_rise_v": read_values(fd, name, count, leg_rise_v);
        "leg_fall_v": read_values(fd, name, count, leg_fall_v);
        "fext1_v": read_values(fd, name, count, fext1_v);
        "fext2_v": read_values(fd, name, count, fext2_v);
        default: $fatal(1, "model_params: unknown record %s in %s", name, path);
      endcase
    end
    $fclose(fd);

    // Check what the models rely on
    foreach (required[i]) begin
      assert (seen.exists(required[i]))
        else $fatal(1, "model_params: %s lacks %s", path, required[i]);
    end
    assert (vdd > 0.0 && vref > 0.0 && vref < vdd)
      else $fatal(1, "model_params: vdd %g vref %g", vdd, vref);
    assert (ui_s > 0.0 && samples_per_ui >= 4) else $fatal(1, "model_params: bad UI sampling");
    assert (pulse_legs > 0 && pulse_trim_p inside {[0:CODES-1]}
            && pulse_trim_n inside {[0:CODES-1]})
      else $fatal(1, "model_params: bad pulse codes");
    assert (leg_rise_v.size() % samples_per_ui == 0 && leg_fall_v.size() == leg_rise_v.size()
            && fext1_v.size() == leg_rise_v.size() && fext2_v.size() == leg_rise_v.size())
      else $fatal(1, "model_params: response records must hold whole UIs of equal length");
    assert (leg_rise_v[leg_rise_v.size() - 1] > 0.0
            && leg_fall_v[leg_fall_v.size() - 1] == -leg_rise_v[leg_rise_v.size() - 1])
      else $fatal(1, "model_params: leg_rise_v ends on %g and leg_fall_v on %g, %s",
                  leg_rise_v[leg_rise_v.size() - 1], leg_fall_v[leg_fall_v.size() - 1],
                  "not on one positive swing and its negative");
    check_table("replica_up_ohm", replica_up_ohm, 1);
    check_table("replica_down_ohm", replica_down_ohm, 1);
    check_table("cmp_offset_v", cmp_offset_v, 0);
    check_table("leg_up_ohm", leg_up_ohm, 1);
    check_table("leg_down_ohm", leg_down_ohm, 1);
    loaded = 1;
    loaded_path = path;
  endfunction

  // Read the file named by +params=FILE
  function automatic void load_plusarg();
    string path;
    if (!$value$plusargs("params=%s", path)) path = "";
    assert (path != "") else $fatal(1, "model_params: no +params=FILE");
    load(path);
  endfunction

endpackage
