// Parameter file reader of pll_core_model, included inside the module

localparam int BANDS = 16;
localparam int TRIMS = 16;
localparam int MAX_POINTS = 32;
localparam int MAX_TOKENS = 40;

real vdd, temperature, rspread, cspread, r1, c1, c2;
real bias_ready_cold, bias_ready_wake, dac_tau, dac_resistance;
real comparator_offset, comparator_delay;
real detector_offset, detector_overlap, detector_gain, dead_zone;
real pump_current [TRIMS];
real pump_mismatch, retimer_delay, ring_start_delay;
real vco_temperature;
real vco_tempco [BANDS];
real vco_vctrl [MAX_POINTS];
real vco_frequency [BANDS][MAX_POINTS];
real vco_floor [BANDS];
int  points = 0;

string parameter_path;
string tokens [MAX_TOKENS];
int token_count;
real values [MAX_TOKENS];
int line_number;
bit band_seen [BANDS];
string seen_names [64];
int seen_count = 0;

// Space, tab, line feed and carriage return by code, because Icarus reads "\r" as a plain r
function automatic bit is_space(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
endfunction

// Split a line at white space, dropping a comment that starts with '#'
task automatic split(input string line);
    int start;
    int index;
    token_count = 0;
    index = 0;
    while (index < line.len() && line[index] != "#") begin
        while (index < line.len() && is_space(line[index])) index += 1;
        if (index >= line.len() || line[index] == "#") break;
        start = index;
        while (index < line.len() && !is_space(line[index]) && line[index] != "#") index += 1;
        if (token_count == MAX_TOKENS)
            $fatal(1, "%s:%0d: more than %0d fields", parameter_path, line_number, MAX_TOKENS);
        tokens[token_count] = line.substr(start, index - 1);
        token_count += 1;
    end
endtask

// Every field after the name must be one whole number, with nothing left over
task automatic convert();
    string field, rest;
    real value;
    int count;
    for (int index = 1; index < token_count; index += 1) begin
        field = tokens[index];
        count = $sscanf(field, "%f%s", value, rest);
        if (count != 1 || value != value || value > 1e30 || value < -1e30)
            $fatal(1, "%s:%0d: '%s' is not a number", parameter_path, line_number, tokens[index]);
        values[index - 1] = value;
    end
endtask

task automatic expect_count(input string name, input int count);
    if (token_count - 1 != count)
        $fatal(1, "%s:%0d: %s takes %0d values, not %0d", parameter_path, line_number, name, count,
               token_count - 1);
endtask

function automatic bit was_seen(input string name);
    string known;
    for (int index = 0; index < seen_count; index += 1) begin
        known = seen_names[index];
        if (known == name) return 1'b1;
    end
    return 1'b0;
endfunction

task automatic first_time(input string name);
    if (was_seen(name)) $fatal(1, "%s:%0d: %s given twice", parameter_path, line_number, name);
    if (seen_count == 64) $fatal(1, "%s:%0d: too many lines", parameter_path, line_number);
    seen_names[seen_count] = name;
    seen_count += 1;
endtask

task automatic store(input string name);
    int band_index;
    string key;
    key = name;
    if (name == "vco_band") key = {name, " ", tokens[1]};
    first_time(key);
    if (name == "vco_vctrl") begin
        if (token_count - 1 < 7 || token_count - 1 > MAX_POINTS)
            $fatal(1, "%s:%0d: vco_vctrl takes 7 to %0d points", parameter_path, line_number, MAX_POINTS);
        if (points != 0 && points != token_count - 1)
            $fatal(1, "%s:%0d: vco_vctrl has %0d points, a band has %0d", parameter_path, line_number,
                   token_count - 1, points);
        points = token_count - 1;
        for (int index = 0; index < points; index += 1) vco_vctrl[index] = values[index];
    end else if (name == "vco_band") begin
        band_index = int'(values[0]);
        if (values[0] != band_index || band_index < 0 || band_index >= BANDS)
            $fatal(1, "%s:%0d: band '%s' is not 0 to 15", parameter_path, line_number, tokens[1]);
        if (points != 0 && points != token_count - 2)
            $fatal(1, "%s:%0d: band %0d has %0d points, vco_vctrl %0d", parameter_path, line_number,
                   band_index, token_count - 2, points);
        if (token_count - 2 < 7 || token_count - 2 > MAX_POINTS)
            $fatal(1, "%s:%0d: a band takes 7 to %0d points", parameter_path, line_number, MAX_POINTS);
        points = token_count - 2;
        for (int index = 0; index < points; index += 1) vco_frequency[band_index][index] = values[index + 1];
        band_seen[band_index] = 1'b1;
    end else if (name == "pump_current") begin
        expect_count(name, TRIMS);
        for (int index = 0; index < TRIMS; index += 1) pump_current[index] = values[index];
    end else if (name == "vco_tempco") begin
        expect_count(name, BANDS);
        for (int index = 0; index < BANDS; index += 1) vco_tempco[index] = values[index];
    end else begin
        expect_count(name, 1);
        if (name == "vdd") vdd = values[0];
        else if (name == "temperature") temperature = values[0];
        else if (name == "rspread") rspread = values[0];
        else if (name == "cspread") cspread = values[0];
        else if (name == "r1") r1 = values[0];
        else if (name == "c1") c1 = values[0];
        else if (name == "c2") c2 = values[0];
        else if (name == "bias_ready_cold") bias_ready_cold = values[0];
        else if (name == "bias_ready_wake") bias_ready_wake = values[0];
        else if (name == "dac_tau") dac_tau = values[0];
        else if (name == "dac_resistance") dac_resistance = values[0];
        else if (name == "comparator_offset") comparator_offset = values[0];
        else if (name == "comparator_delay") comparator_delay = values[0];
        else if (name == "detector_offset") detector_offset = values[0];
        else if (name == "detector_overlap") detector_overlap = values[0];
        else if (name == "detector_gain") detector_gain = values[0];
        else if (name == "dead_zone") dead_zone = values[0];
        else if (name == "pump_mismatch") pump_mismatch = values[0];
        else if (name == "retimer_delay") retimer_delay = values[0];
        else if (name == "ring_start_delay") ring_start_delay = values[0];
        else if (name == "vco_temperature") vco_temperature = values[0];
        else $fatal(1, "%s:%0d: unknown parameter %s", parameter_path, line_number, name);
    end
endtask

task automatic require(input bit condition, input string message);
    if (!condition) $fatal(1, "%s: %s", parameter_path, message);
endtask

task automatic check_parameters();
    string names [24];
    string name;
    names = '{"vdd", "temperature", "rspread", "cspread", "r1", "c1", "c2", "bias_ready_cold",
              "bias_ready_wake", "dac_tau", "dac_resistance", "comparator_offset", "comparator_delay",
              "detector_offset", "detector_overlap", "detector_gain", "dead_zone", "pump_current", "pump_mismatch",
              "retimer_delay", "ring_start_delay", "vco_temperature", "vco_tempco", "vco_vctrl"};
    for (int index = 0; index < 24; index += 1) begin
        name = names[index];
        require(was_seen(name), {"no ", name});
    end
    for (int band_index = 0; band_index < BANDS; band_index += 1)
        require(band_seen[band_index], $sformatf("no vco_band %0d", band_index));

    require(vdd > 0.3 && vdd < 1.5, "vdd outside 0.3 to 1.5 V");
    require(temperature >= -60 && temperature <= 200, "temperature outside -60 to 200 C");
    require(rspread > 0 && cspread > 0 && r1 > 0 && c1 > 0 && c2 > 0, "a filter value is not positive");
    require(bias_ready_cold >= 0 && bias_ready_wake >= 0 && dac_tau > 0, "a bias or DAC time is negative");
    require(dac_resistance >= 0, "dac_resistance is negative");
    require(comparator_delay >= 0 && detector_overlap >= 0 && dead_zone >= 0 && ring_start_delay >= 0,
            "a delay is negative");
    require(retimer_delay > 0, "retimer_delay must be positive, so that the divider reads its word first");
    require(detector_gain > 0, "detector_gain is not positive");
    require(pump_mismatch > -1 && pump_mismatch < 1, "pump_mismatch outside -1 to 1");
    for (int trim_code = 0; trim_code < TRIMS; trim_code += 1)
        require(pump_current[trim_code] > 0, $sformatf("pump current of trim %0d is not positive", trim_code));
    for (int index = 1; index < points; index += 1)
        require(vco_vctrl[index] > vco_vctrl[index - 1], "vco_vctrl does not rise");
    for (int band_index = 0; band_index < BANDS; band_index += 1) begin
        vco_floor[band_index] = vco_frequency[band_index][0];
        for (int index = 0; index < points; index += 1) begin
            require(vco_frequency[band_index][index] > 0,
                    $sformatf("band %0d has a frequency that is not positive", band_index));
            if (vco_frequency[band_index][index] < vco_floor[band_index])
                vco_floor[band_index] = vco_frequency[band_index][index];
        end
        vco_floor[band_index] *= 0.1;
        require(vco_tempco[band_index] > -0.005 && vco_tempco[band_index] < 0.005,
                $sformatf("vco_tempco of band %0d outside -0.005 to 0.005 per C", band_index));
    end
endtask

task automatic load_parameters();
    int file;
    string line;
    if (!$value$plusargs("parameters=%s", parameter_path))
        $fatal(1, "pll_core_model: no +parameters=FILE");
    file = $fopen(parameter_path, "r");
    if (file == 0) $fatal(1, "pll_core_model: can't open %s", parameter_path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
        line_number += 1;
        split(line);
        if (token_count == 0) continue;
        if (token_count < 2) $fatal(1, "%s:%0d: %s has no value", parameter_path, line_number, tokens[0]);
        convert();
        store(tokens[0]);
    end
    $fclose(file);
    check_parameters();
endtask
