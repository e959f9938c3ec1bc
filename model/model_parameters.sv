// Model parameter file
`timescale 1ns / 1ps

package model_parameters;

  // Look a name up in the file named by +model_params, one "name value" a line in SI units.
  // The whole file is checked on every call, so a garbled line fails whichever name is asked for.
  function automatic real lookup(input string name);
    string path, line, key, rest;
    real value, found;
    int file, fields, hits, number;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "model: no parameter file, give +model_params=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open the parameter file %s", path);

    hits = 0;
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;

      // drop the comment and skip blank lines
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      key = "";
      rest = "";
      fields = $sscanf(line, "%s %f %s", key, value, rest);
      if (key == "") continue;

      if (fields != 2) $fatal(1, "model: %s line %0d is not 'name value': %s", path, number, line);
      if (value != value || value > 1e30 || value < -1e30)
        $fatal(1, "model: %s line %0d holds no finite number: %s", path, number, line);
      if (key == name) begin
        hits++;
        found = value;
      end
    end
    $fclose(file);

    if (hits == 0) $fatal(1, "model: %s has no value for %s", path, name);
    if (hits > 1) $fatal(1, "model: %s gives %s more than once", path, name);
    return found;
  endfunction

endpackage
