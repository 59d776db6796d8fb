// ----------------------------------------------------------------------------
// loop_table.svh  Reader of the shared VCO and loop table
// ----------------------------------------------------------------------------

string  table_path;
string  table_corner;
integer table_tail_trim;
integer table_tail_trip;
real    table_push;
real    table_vctrl [0:8];
real    table_freq  [0:143];
real    table_icp   [0:7];
real    table_r1, table_c1, table_c2, table_load_r, table_load_c, table_pfd_delay;

// Every key must appear exactly once with its own count of fields, so a
// garbled or cut table stops the run rather than feeding zeros to a model.
task automatic load_table();
  integer     fd, status, fields, index, mark, i;
  string      line, key, extra;
  real        v [0:8];
  integer     seen_band [0:15];
  integer     seen_icp  [0:7];
  logic [10:0] seen_keys;
  integer     key_bit;

  if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table= plusarg");
  fd = $fopen(table_path, "r");
  if (fd == 0) $fatal(1, "cannot open table %s", table_path);

  for (i = 0; i < 16; i++) seen_band[i] = 0;
  for (i = 0; i < 8; i++) seen_icp[i] = 0;
  seen_keys = '0;

  while (!$feof(fd)) begin
    line = "";
    status = $fgets(line, fd);
    if (status == 0) break;

    // comments
    mark = -1;
    for (i = 0; i < line.len(); i++) if (mark < 0 && line[i] == "#") mark = i;
    if (mark == 0) line = "";
    else if (mark > 0) line = line.substr(0, mark - 1);

    key = "";
    if ($sscanf(line, "%s", key) != 1) continue;
    key_bit = -1;

    if (key == "corner") begin
      fields = $sscanf(line, "%s %s %s", key, table_corner, extra);
      if (fields != 2) $fatal(1, "%s: bad corner line", table_path);
      key_bit = 0;
    end else if (key == "tail_trim" || key == "tail_trip") begin
      fields = $sscanf(line, "%s %d %s", key, index, extra);
      if (fields != 2) $fatal(1, "%s: bad %s line", table_path, key);
      if (key == "tail_trim") begin table_tail_trim = index; key_bit = 1; end
      else                    begin table_tail_trip = index; key_bit = 2; end
    end else if (key == "vctrl") begin
      fields = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %s", key,
                       v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7], v[8], extra);
      if (fields != 10) $fatal(1, "%s: vctrl needs 9 points", table_path);
      for (i = 0; i < 9; i++) table_vctrl[i] = v[i];
      for (i = 1; i < 9; i++)
        if (table_vctrl[i] <= table_vctrl[i - 1]) $fatal(1, "%s: vctrl not rising", table_path);
      key_bit = 3;
    end else if (key == "band") begin
      fields = $sscanf(line, "%s %d %f %f %f %f %f %f %f %f %f %s", key, index,
                       v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7], v[8], extra);
      if (fields != 11 || index < 0 || index > 15) $fatal(1, "%s: bad band line", table_path);
      for (i = 0; i < 9; i++) begin
        if (v[i] < 1.0e9 || v[i] > 10.0e9) $fatal(1, "%s: band %0d frequency %g", table_path, index, v[i]);
        table_freq[index * 9 + i] = v[i];
      end
      seen_band[index] += 1;
    end else if (key == "icp") begin
      fields = $sscanf(line, "%s %d %f %s", key, index, v[0], extra);
      if (fields != 3 || index < 0 || index > 7 || v[0] <= 0.0) $fatal(1, "%s: bad icp line", table_path);
      table_icp[index] = v[0];
      seen_icp[index] += 1;
    end else if (key == "push_per_code" || key == "r1" || key == "c1" || key == "c2" ||
               key == "load_r" || key == "load_c" || key == "pfd_delay") begin
      fields = $sscanf(line, "%s %f %s", key, v[0], extra);
      if (fields != 2) $fatal(1, "%s: bad %s line", table_path, key);
      if      (key == "push_per_code") begin table_push      = v[0]; key_bit = 4;  end
      else if (key == "r1")            begin table_r1        = v[0]; key_bit = 5;  end
      else if (key == "c1")            begin table_c1        = v[0]; key_bit = 6;  end
      else if (key == "c2")            begin table_c2        = v[0]; key_bit = 7;  end
      else if (key == "load_r")        begin table_load_r    = v[0]; key_bit = 8;  end
      else if (key == "load_c")        begin table_load_c    = v[0]; key_bit = 9;  end
      else                             begin table_pfd_delay = v[0]; key_bit = 10; end
      if (key != "push_per_code" && v[0] <= 0.0) $fatal(1, "%s: %s must be positive", table_path, key);
    end else begin
      $fatal(1, "%s: unknown key %s", table_path, key);
    end

    if (key_bit >= 0) begin
      if (seen_keys[key_bit]) $fatal(1, "%s: %s given twice", table_path, key);
      seen_keys[key_bit] = 1'b1;
    end
  end
  $fclose(fd);

  if (seen_keys != '1) $fatal(1, "%s: a key is missing (found %b)", table_path, seen_keys);
  for (i = 0; i < 16; i++) if (seen_band[i] != 1) $fatal(1, "%s: band %0d given %0d times", table_path, i, seen_band[i]);
  for (i = 0; i < 8; i++) if (seen_icp[i] != 1) $fatal(1, "%s: icp %0d given %0d times", table_path, i, seen_icp[i]);
endtask

// Frequency of a band, linear between the table's vctrl points and held at
// its ends, where the varactors have run out of tuning.
function automatic real table_frequency(input integer band, input real vctrl);
  integer k;
  real    low, high;
  if (vctrl <= table_vctrl[0]) return table_freq[band * 9];
  if (vctrl >= table_vctrl[8]) return table_freq[band * 9 + 8];
  k = 0;
  while (vctrl > table_vctrl[k + 1]) k = k + 1;
  low  = table_freq[band * 9 + k];
  high = table_freq[band * 9 + k + 1];
  return low + (high - low) * (vctrl - table_vctrl[k]) / (table_vctrl[k + 1] - table_vctrl[k]);
endfunction
