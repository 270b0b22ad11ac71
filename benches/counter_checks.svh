  // checks, and the wait for the counter's next boundary, which fails after BOUNDARY_LIMIT reference cycles
  int checks = 0, failures = 0;
  string label = "start";

  function void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("fail: %.6f ms: %s", $realtime * 1.0e-6, what);
    end
  endfunction

  task automatic next_boundary();
    int count, waited;
    count = boundaries;
    waited = 0;
    while (boundaries == count && waited <= BOUNDARY_LIMIT) begin
      @(boundaries or posedge clk_ref);
      if (boundaries == count) waited++;
    end
    if (boundaries == count) check(1'b0, $sformatf("no boundary in %0d reference cycles (%s)", BOUNDARY_LIMIT, label));
  endtask
