// Model parameters from the block runs

`timescale 1ps/1fs

package model_params;

  string names [0:511];
  real   values [0:511];
  int    count = -1;

  // Read the parameter file named by +params on first use
  // The file holds one "name value" pair a line, written by the model bench from its block
  // runs. Lines starting with # are notes; any other line that does not parse stops the run.
  function automatic void load();
    int    handle;
    string path;
    string line;
    string name;
    real   value;

    count = 0;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model: no +params=FILE given");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "model: cannot open %s", path);
    while ($fgets(line, handle) > 0) begin
      if (line.len() > 0 && line[0] != "#" && line != "\n") begin
        if ($sscanf(line, "%s %f", name, value) != 2)
          $fatal(1, "model: cannot read the line %s in %s", line, path);
        if (count > 511)
          $fatal(1, "model: too many parameters in %s", path);
        names[count] = name;
        values[count] = value;
        count++;
      end
    end
    $fclose(handle);
    if (count == 0)
      $fatal(1, "model: no parameters in %s", path);
  endfunction

  function automatic real get(input string key);
    if (count < 0)
      load();
    for (int i = 0; i < count; i++)
      if (names[i] == key)
        return values[i];
    $fatal(1, "model: parameter %s is missing", key);
    return 0.0;
  endfunction

  // Switch the random terms off for comparisons with noiseless transient runs
  function automatic bit noiseless();
    return $test$plusargs("noiseless");
  endfunction

endpackage
