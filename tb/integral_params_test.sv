`timescale 1ps / 1ps

module integral_params_test;

  fostile_ctrl ctrl ();
  fostile_logic product ();

  string fields = "";

  task automatic add(string name, int value);
    fields = {fields, $sformatf(" %s %0d", name, value)};
  endtask

  initial begin
    add("ctrl_fraction", ctrl.integral_path.FRACTION);
    add("ctrl_gear_shift", ctrl.integral_path.GEAR_SHIFT);
    add("ctrl_reversals", ctrl.integral_path.REVERSALS);
    add("ctrl_run_limit", ctrl.integral_path.RUN_LIMIT);
    add("ctrl_integer", ctrl.integral_path.INTEGER);
    add("ctrl_dither_integer", ctrl.delta_sigma.INTEGER);
    add("ctrl_dither_fraction", ctrl.delta_sigma.FRACTION);
    add("logic_fraction", product.integral_path.FRACTION);
    add("logic_gear_shift", product.integral_path.GEAR_SHIFT);
    add("logic_reversals", product.integral_path.REVERSALS);
    add("logic_run_limit", product.integral_path.RUN_LIMIT);
    add("logic_integer", product.integral_path.INTEGER);
    add("logic_dither_integer", product.delta_sigma.INTEGER);
    add("logic_dither_fraction", product.delta_sigma.FRACTION);

    // the table as each top drives it into its integral path
    for (int ratio = 6; ratio <= 12; ratio++) begin
      force ctrl.n_applied = 4'(ratio);
      force product.n_applied = 4'(ratio);
      #1;
      add($sformatf("ctrl_k%0d", ratio), ctrl.integral_path.k_track);
      add($sformatf("logic_k%0d", ratio), product.integral_path.k_track);
    end

    $display("RESULT%s", fields);
    $finish;
  end

endmodule
