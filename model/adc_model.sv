`timescale 1ns / 1fs

module adc_model #(
    // 1: pair A alone, the second-order modulator; 2: pair A and pair B
    parameter int PAIRS = 1
) (
    input  logic       sample_clk,
    input  logic       pwm1,
    input  logic       pwm1_n,
    input  logic       pwm2,
    input  logic       pwm2_n,
    input  logic       pwm3,
    input  logic       pwm3_n,
    input  logic       pwm4,
    input  logic       pair_b_off,
    input  logic       timer_discharge,
    input  logic       timer_clock,
    input  logic       timer_dither,
    input  logic       timer_chop,
    output logic       clk,
    output logic [2:0] q1,
    output logic [2:0] q2,
    output logic [2:0] q3,
    output logic [2:0] q4,
    output logic       timer_low,
    output logic       timer_high,
    output real        readout1,
    output real        readout2
);

    localparam real SAMPLE_RATE = 6.144e6;
    localparam int  STEPS = 64;
    localparam int  STEPS_PER_EDGE = 8;
    localparam real STEP = 1.0 / (SAMPLE_RATE * STEPS);
    localparam real NANOSECOND = 1e-9;
    localparam real PI = 3.14159265358979323846;

    // parameter file
    string names [$] = '{
        "vdd", "vcm", "vrefp", "vrefn", "source_ohm",
        "rin1", "rd1", "roff1", "c1", "gain1", "ugb1", "offset1",
        "ra2", "rx2", "rb2", "rd2", "roff2", "c2", "gain2", "ugb2", "offset2",
        "out_low", "out_high", "t9", "t11", "t12", "t13", "t15",
        "q1_trip_low", "q1_trip_mid", "q1_trip_high", "q2_trip_low", "q2_trip_mid", "q2_trip_high",
        "quantizer_delay", "dac_delay_high", "dac_delay_low", "dac_edge_high", "dac_edge_low",
        "dac_ron_high", "dac_ron_low",
        "timer_tau", "timer_trip_low", "timer_trip_high", "timer_delay", "timer_dither_gain", "timer_noise",
        "noise_density"
    };
    string names_b [$] = '{
        "r3_v2", "r3_dac2c", "r3_v1", "r3_dac1c", "r3_vin", "rd3", "roff3", "c3", "gain3", "ugb3", "offset3",
        "r4_v3", "r4_dac3c", "r4_v2", "r4_dac2c", "r4_v1", "r4_dac1c", "r4_vin", "rd4", "roff4", "c4", "gain4", "ugb4", "offset4",
        "out_b_low", "out_b_high",
        "q3_trip_low", "q3_trip_mid", "q3_trip_high", "q4_trip_low", "q4_trip_mid", "q4_trip_high"
    };
    real value [string];

    // copies for the step loop and the sampled blocks
    real vcm, vrefp, vrefn, out_low, out_high, noise_sigma;
    real delay_high, delay_low, edge_high, edge_low;
    real ron_high, ron_low, timer_tau;
    real q1_low, q1_middle, q1_high, q2_low, q2_middle, q2_high;
    real q3_low, q3_middle, q3_high, q4_low, q4_middle, q4_high, out_b_low, out_b_high;
    real timer_low_tap, timer_high_tap, timer_low_trip, timer_high_trip, dither_gain, latch_noise;
    real quantizer_wait, timer_wait;
    real start1, start2, start_phase;

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // plain decimal or scientific notation, nothing else
    function automatic bit is_number(string text);
        int position = 0;
        int digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
        while (position < text.len() && is_digit(text[position])) begin position++; digits++; end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin position++; digits++; end
        end
        if (digits == 0) return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
            digits = 0;
            while (position < text.len() && is_digit(text[position])) begin position++; digits++; end
            if (digits == 0) return 0;
        end
        return position == text.len();
    endfunction

    function automatic real number(string text, string what);
        real result;
        if (!is_number(text)) $fatal(1, "%s: '%s' is not a number", what, text);
        result = text.atoreal();
        if (result - result != 0.0) $fatal(1, "%s: '%s' is not a finite number", what, text);
        return result;
    endfunction

    typedef string words_t [$];

    // $sscanf gives -1 when a line holds fewer words than asked for, so split by hand
    function automatic words_t split(string text);
        words_t words;
        int start = -1;
        for (int position = 0; position <= text.len(); position++) begin
            bit blank = position == text.len() || text[position] inside {" ", "\t", "\n", "\r"};
            if (!blank && start < 0) start = position;
            if (blank && start >= 0) begin
                words.push_back(text.substr(start, position - 1));
                start = -1;
            end
        end
        return words;
    endfunction

    // The simulator rebuilds a constant queue of strings at every use, so names are looked up in one copy.
    function automatic bit known(string name, words_t listed);
        foreach (listed[index]) if (listed[index] == name) return 1;
        return 0;
    endfunction

    function automatic void read_parameters(string path);
        int file;
        int line_number = 0;
        string line, body, name, text;
        words_t words;
        words_t listed = names;
        // $fgets into a string reads nothing under Verilator, so read into a packed buffer
        logic [8 * 1024 - 1:0] buffer;
        if (PAIRS == 2) foreach (names_b[index]) listed.push_back(names_b[index]);
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open the parameter file %s", path);
        while ($fgets(buffer, file) > 0) begin
            line = string'(buffer);
            line_number++;
            body = line;
            for (int position = 0; position < line.len(); position++) begin
                if (line[position] == "#") begin
                    body = line.substr(0, position - 1);
                    break;
                end
            end
            words = split(body);
            if (words.size() == 0) continue;
            if (words.size() != 2) $fatal(1, "%s:%0d: expected 'name value', got '%s'", path, line_number, body);
            name = words[0];
            text = words[1];
            if (!known(name, listed)) $fatal(1, "%s:%0d: unknown parameter %s", path, line_number, name);
            if (value.exists(name)) $fatal(1, "%s:%0d: %s is given twice", path, line_number, name);
            value[name] = number(text, $sformatf("%s:%0d", path, line_number));
        end
        $fclose(file);
        foreach (listed[index])
            if (!value.exists(listed[index])) $fatal(1, "%s: parameter %s is missing", path, listed[index]);
    endfunction

    function automatic real plusarg_number(string name, real fallback, bit needed);
        string text;
        if (!$value$plusargs({name, "=%s"}, text)) begin
            if (needed) $fatal(1, "plusarg +%s= is missing", name);
            return fallback;
        end
        return number(text, {"+", name});
    endfunction

    // source: vcm plus a DC level, or a sine of a whole number of cycles in count samples
    bit  sine;
    real level, amplitude;
    longint unsigned cycles, count;

    // sine phase in units of 2 pi / (count * STEPS), wrapped at each whole cycle
    longint unsigned period_steps, phase_step, phase_index = 0;
    real period_real, omega;

    function automatic void choose_source();
        bit dc_given = $test$plusargs("dc=");
        bit sine_given = $test$plusargs("amplitude=");
        if (dc_given == sine_given) $fatal(1, "give either +dc=V or +amplitude=V with +cycles=N +count=M");
        sine = sine_given;
        if (sine) begin
            amplitude = plusarg_number("amplitude", 0, 1);
            cycles = longint'(plusarg_number("cycles", 0, 1));
            count = longint'(plusarg_number("count", 0, 1));
            if (count < 1) $fatal(1, "+count= must be at least 1");
        end else begin
            level = plusarg_number("dc", 0, 1);
        end
    endfunction

    // seeded noise, splitmix64 into Box-Muller
    longint unsigned random_state;
    real spare;
    bit  spare_ready = 0;

    function automatic real uniform();
        longint unsigned mixed;
        random_state += 64'h9e37_79b9_7f4a_7c15;
        mixed = random_state;
        mixed = (mixed ^ (mixed >> 30)) * 64'hbf58_476d_1ce4_e5b9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94d0_49bb_1331_11eb;
        mixed = mixed ^ (mixed >> 31);
        return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius, angle;
        if (spare_ready) begin
            spare_ready = 0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        spare = radius * $sin(angle);
        spare_ready = 1;
        return radius * $cos(angle);
    endfunction

    // each integrator has two states: its output and its capacitor voltage (output less virtual ground)
    localparam int STATES = 4 * PAIRS;
    localparam int SOURCE = 0, DAC1 = 1, DAC1C = 2, DAC2 = 3, ONE = 4;
    // pair B: the DAC1c driver feeds integrators 3 and 4 as well, the DAC2c driver both of them
    localparam int DAC1C_3 = 5, DAC1C_4 = 6, DAC2C_3 = 7, DAC2C_4 = 8, DAC3 = 9, DAC3C = 10, DAC4 = 11;
    localparam int INPUTS = PAIRS == 2 ? 12 : 5;
    localparam int ORDER = STATES + INPUTS;
    localparam int DRIVERS = PAIRS == 2 ? 7 : 3;
    localparam int PORT_STATES = 1 << DRIVERS;

    // Arrays take pair B's size whatever PAIRS is, so that its branches elaborate; the loops
    // run over STATES, INPUTS and ORDER alone.
    localparam int STATES_B = 8, INPUTS_B = 12, ORDER_B = STATES_B + INPUTS_B;
    typedef real state_t [STATES_B];
    typedef real drive_t [INPUTS_B];
    typedef real square_t [ORDER_B][ORDER_B];

    state_t state;
    real transition [PORT_STATES][STATES][STATES];
    real response [PORT_STATES][STATES][INPUTS];

    // resistance of a DAC port with its driver, at vrefp (high) or vrefn
    function automatic real port_conductance(real resistor, bit high);
        return 1.0 / (resistor + (high ? ron_high : ron_low));
    endfunction

    // driver and resistor of each DAC input; the other inputs have none
    int  input_driver [INPUTS_B];
    real input_resistor [INPUTS_B];
    // conductance of each input with its driver at vrefn (0) and at vrefp (1)
    real input_g [INPUTS_B][2];

    function automatic void connect(int column, int driver, string resistor);
        input_driver[column] = driver;
        input_resistor[column] = value[resistor];
        input_g[column][0] = port_conductance(value[resistor], 1'b0);
        input_g[column][1] = port_conductance(value[resistor], 1'b1);
    endfunction

    function automatic void connect_inputs();
        for (int column = 0; column < INPUTS; column++) input_driver[column] = -1;
        connect(DAC1, 0, "rd1");
        connect(DAC1C, 1, "rb2");
        connect(DAC2, 2, "rd2");
        if (PAIRS == 2) begin
            connect(DAC1C_3, 1, "r3_dac1c");
            connect(DAC1C_4, 1, "r4_dac1c");
            connect(DAC2C_3, 3, "r3_dac2c");
            connect(DAC2C_4, 3, "r4_dac2c");
            connect(DAC3, 4, "rd3");
            connect(DAC3C, 5, "r4_dac3c");
            connect(DAC4, 6, "rd4");
        end
    endfunction

    function automatic real input_conductance(int column, int ports);
        return port_conductance(input_resistor[column], ports[input_driver[column]]);
    endfunction

    // The DAC inputs are the port currents into a virtual ground held at 0 V, mean v g over the
    // step, so the conductance term -g vg stays in the matrix. ports holds each driver's rail.
    function automatic state_t slope(state_t x, drive_t drive, int ports);
        state_t rate;
        real one = drive[ONE];
        real ground1 = x[0] - x[1];
        real ground2 = x[2] - x[3];
        real g_source = 1.0 / value["source_ohm"];
        real g_in1 = 1.0 / value["rin1"];
        real g_x2 = 1.0 / value["rx2"];
        real g_dac1 = input_conductance(DAC1, ports);
        real g_dac1c = input_conductance(DAC1C, ports);
        real g_dac2 = input_conductance(DAC2, ports);
        real tau1 = value["gain1"] / (2.0 * PI * value["ugb1"]);
        real tau2 = value["gain2"] / (2.0 * PI * value["ugb2"]);
        real vcm = value["vcm"] * one;
        real vrefn = value["vrefn"] * one;
        real node, into1, into2;
        real ground3, ground4, g_x3, g_x4, tau3, tau4, into3, into4;

        // vin node shared by rin1, rx2 and the source, and by pair B's input resistors
        if (PAIRS == 1)
            node = (g_source * drive[SOURCE] + g_in1 * ground1 + g_x2 * ground2) / (g_source + g_in1 + g_x2);
        else begin
            ground3 = x[4] - x[5];
            ground4 = x[6] - x[7];
            g_x3 = 1.0 / value["r3_vin"];
            g_x4 = 1.0 / value["r4_vin"];
            node = (g_source * drive[SOURCE] + g_in1 * ground1 + g_x2 * ground2
                    + g_x3 * ground3 + g_x4 * ground4) / (g_source + g_in1 + g_x2 + g_x3 + g_x4);
        end

        // currents into each virtual ground
        into1 = g_in1 * (node - ground1) + drive[DAC1] - g_dac1 * ground1 + (vrefn - ground1) / value["roff1"];
        into2 = (x[0] - ground2) / value["ra2"] + g_x2 * (node - ground2)
              + drive[DAC1C] - g_dac1c * ground2 + drive[DAC2] - g_dac2 * ground2
              + (vrefn - ground2) / value["roff2"];

        // one-pole amplifiers and the inverting integrators
        rate[0] = (value["gain1"] * (vcm + value["offset1"] * one - ground1) - (x[0] - vcm)) / tau1;
        rate[1] = -into1 / value["c1"];
        rate[2] = (value["gain2"] * (vcm + value["offset2"] * one - ground2) - (x[2] - vcm)) / tau2;
        rate[3] = -into2 / value["c2"];

        if (PAIRS == 2) begin
            tau3 = value["gain3"] / (2.0 * PI * value["ugb3"]);
            tau4 = value["gain4"] / (2.0 * PI * value["ugb4"]);
            into3 = (x[2] - ground3) / value["r3_v2"] + (x[0] - ground3) / value["r3_v1"] + (node - ground3) / value["r3_vin"]
                  + drive[DAC2C_3] - input_conductance(DAC2C_3, ports) * ground3
                  + drive[DAC1C_3] - input_conductance(DAC1C_3, ports) * ground3
                  + drive[DAC3] - input_conductance(DAC3, ports) * ground3
                  + (vrefn - ground3) / value["roff3"];
            into4 = (x[4] - ground4) / value["r4_v3"] + (x[2] - ground4) / value["r4_v2"]
                  + (x[0] - ground4) / value["r4_v1"] + (node - ground4) / value["r4_vin"]
                  + drive[DAC3C] - input_conductance(DAC3C, ports) * ground4
                  + drive[DAC2C_4] - input_conductance(DAC2C_4, ports) * ground4
                  + drive[DAC1C_4] - input_conductance(DAC1C_4, ports) * ground4
                  + drive[DAC4] - input_conductance(DAC4, ports) * ground4
                  + (vrefn - ground4) / value["roff4"];
            rate[4] = (value["gain3"] * (vcm + value["offset3"] * one - ground3) - (x[4] - vcm)) / tau3;
            rate[5] = -into3 / value["c3"];
            rate[6] = (value["gain4"] * (vcm + value["offset4"] * one - ground4) - (x[6] - vcm)) / tau4;
            rate[7] = -into4 / value["c4"];
        end
        return rate;
    endfunction

    function automatic square_t product(square_t left, square_t right);
        square_t result;
        for (int row = 0; row < ORDER; row++)
            for (int column = 0; column < ORDER; column++) begin
                result[row][column] = 0.0;
                for (int inner = 0; inner < ORDER; inner++)
                    result[row][column] += left[row][inner] * right[inner][column];
            end
        return result;
    endfunction

    // scaling and squaring with a Taylor series
    function automatic square_t exponential(square_t matrix);
        square_t result, term;
        real norm = 0.0;
        int squarings = 0;
        for (int row = 0; row < ORDER; row++) begin
            real sum = 0.0;
            for (int column = 0; column < ORDER; column++) sum += matrix[row][column] < 0 ? -matrix[row][column] : matrix[row][column];
            if (sum > norm) norm = sum;
        end
        while (norm > 0.25) begin
            norm /= 2.0;
            squarings++;
        end
        for (int row = 0; row < ORDER; row++)
            for (int column = 0; column < ORDER; column++) begin
                matrix[row][column] /= 2.0 ** squarings;
                result[row][column] = row == column ? 1.0 : 0.0;
                term[row][column] = result[row][column];
            end
        for (int power = 1; power <= 18; power++) begin
            term = product(term, matrix);
            for (int row = 0; row < ORDER; row++)
                for (int column = 0; column < ORDER; column++) begin
                    term[row][column] /= power;
                    result[row][column] += term[row][column];
                end
        end
        repeat (squarings) result = product(result, result);
        return result;
    endfunction

    // Exact update over one step for inputs held over it, from exp([[A, B], [0, 0]] h),
    // one for each combination of the three ports' rails.
    function automatic void discretise();
        state_t zero_state = '{default: 0.0};
        drive_t zero_drive = '{default: 0.0};
        for (int ports = 0; ports < PORT_STATES; ports++) begin
            square_t augmented = '{default: '{default: 0.0}};
            square_t exact;
            for (int column = 0; column < STATES; column++) begin
                state_t unit = zero_state;
                state_t rate;
                unit[column] = 1.0;
                rate = slope(unit, zero_drive, ports);
                for (int row = 0; row < STATES; row++) augmented[row][column] = rate[row] * STEP;
            end
            for (int column = 0; column < INPUTS; column++) begin
                drive_t unit = zero_drive;
                state_t rate;
                unit[column] = 1.0;
                rate = slope(zero_state, unit, ports);
                for (int row = 0; row < STATES; row++) augmented[row][STATES + column] = rate[row] * STEP;
            end
            exact = exponential(augmented);
            for (int row = 0; row < STATES; row++) begin
                for (int column = 0; column < STATES; column++) transition[ports][row][column] = exact[row][column];
                for (int column = 0; column < INPUTS; column++) response[ports][row][column] = exact[row][STATES + column];
            end
        end
    endfunction

    // DAC drivers: a linear edge centred one delay after the pwm edge, each direction with its
    // own delay and duration, driver resistance switching at mid-swing
    typedef struct {
        real from_level, to_level;
        bit  from_high, to_high;
        real middle, duration;
    } port_t;

    port_t port [7];

    function automatic void set_port(int index, bit high);
        port[index].to_high = high;
        port[index].to_level = high ? vrefp : vrefn;
        port[index].from_high = port[index].to_high;
        port[index].from_level = port[index].to_level;
        port[index].middle = -1.0;
        port[index].duration = 0.0;
    endfunction

    function automatic void drive_port(int index, bit high, real time_now);
        if (high == port[index].to_high) return;
        port[index].from_high = port[index].to_high;
        port[index].from_level = port[index].to_level;
        port[index].to_high = high;
        port[index].to_level = high ? vrefp : vrefn;
        port[index].middle = time_now + (high ? delay_high : delay_low);
        port[index].duration = high ? edge_high : edge_low;
    endfunction

    // integral of the edge's 0 to 1 ramp from minus infinity to time_point
    function automatic real ramp_area(real middle, real duration, real time_point);
        real start = middle - duration / 2.0;
        if (time_point <= start) return 0.0;
        if (duration > 0.0 && time_point < start + duration) return (time_point - start) ** 2 / (2.0 * duration);
        return time_point - middle;
    endfunction

    // drivers go by index, since a port_t argument is copied at every call
    function automatic real level_area(int index, real first, real last);
        return port[index].from_level * (last - first)
             + (port[index].to_level - port[index].from_level)
             * (ramp_area(port[index].middle, port[index].duration, last)
                - ramp_area(port[index].middle, port[index].duration, first));
    endfunction

    // mean of v g over the step for one resistor on a driver, so the ramp's charge is exact
    function automatic real port_current(int column, real first, real last);
        int  index = input_driver[column];
        real middle = port[index].middle;
        real split = middle < first ? first : middle > last ? last : middle;
        return (input_g[column][port[index].from_high] * level_area(index, first, split)
              + input_g[column][port[index].to_high] * level_area(index, split, last)) / (last - first);
    endfunction

    function automatic bit port_high(int index, real time_point);
        return time_point >= port[index].middle ? port[index].to_high : port[index].from_high;
    endfunction

    // source over the step, with its noise
    // noise_density is an estimate from .noise, since ngspice has no periodic noise analysis.
    function automatic real source_mean();
        real noise = noise_sigma * gaussian();
        real phase;
        if (!sine) return vcm + level + noise;
        phase = 2.0 * PI * real'(phase_index) / period_real;
        phase_index += phase_step;
        if (phase_index >= period_steps) phase_index -= period_steps;
        return vcm + amplitude * ($cos(phase) - $cos(phase + omega)) / omega + noise;
    endfunction

    longint unsigned step_index = 0;

    function automatic real now();
        return real'(step_index) * STEP;
    endfunction

    function automatic real clip(real voltage, real low, real high);
        if (voltage < low) return low;
        if (voltage > high) return high;
        return voltage;
    endfunction

    // one step from now, with the ports as drive_port set them at the last clock edge
    function automatic void advance();
        real first = now();
        real last = first + STEP;
        drive_t drive;
        state_t next;
        int ports = 0;

        drive[SOURCE] = source_mean();
        drive[ONE] = 1.0;
        for (int column = 0; column < INPUTS; column++)
            if (input_driver[column] >= 0) drive[column] = port_current(column, first, last);
        for (int index = 0; index < DRIVERS; index++) ports |= int'(port_high(index, last)) << index;

        for (int row = 0; row < STATES; row++) begin
            next[row] = 0.0;
            for (int column = 0; column < STATES; column++) next[row] += transition[ports][row][column] * state[column];
            // more inputs than --unroll-count unrolls
            /*verilator unroll_full*/
            for (int column = 0; column < INPUTS; column++) next[row] += response[ports][row][column] * drive[column];
        end
        next[0] = clip(next[0], out_low, out_high);
        next[2] = clip(next[2], out_low, out_high);
        if (PAIRS == 2) begin
            next[4] = clip(next[4], out_b_low, out_b_high);
            next[6] = clip(next[6], out_b_low, out_b_high);
            // parked: both capacitors shorted, both outputs at vcm
            if (pair_b_off) begin
                next[4] = vcm;
                next[5] = 0.0;
                next[6] = vcm;
                next[7] = 0.0;
            end
        end
        state = next;
        step_index++;
    endfunction

    // time base and clock, the clock edges on step boundaries
    // Each wait runs to the edge's own time, so the simulator's femtosecond rounding never
    // accumulates against now(). The steps between two edges run in one wake-up, since the
    // pwm ports they read change only on clock edges.
    initial begin
        string path;
        real seed;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "plusarg +params= is missing");
        read_parameters(path);
        choose_source();
        if (sine) begin
            start_phase = plusarg_number("phase", 0.0, 0) / (2.0 * PI);
            period_steps = count * STEPS;
            phase_step = cycles % period_steps;
            period_real = real'(count) * STEPS;
            omega = 2.0 * PI * real'(cycles) / period_real;
            start_phase -= $floor(start_phase);
            phase_index = longint'(start_phase * period_real) % period_steps;
        end
        seed = plusarg_number("seed", 1, 0);
        random_state = longint'(seed);
        if (value["dac_delay_high"] < value["dac_edge_high"] / 2.0 || value["dac_edge_high"] < 0.0
            || value["dac_delay_low"] < value["dac_edge_low"] / 2.0 || value["dac_edge_low"] < 0.0)
            $fatal(1, "each DAC edge must start after its pwm edge: a delay at least half its edge");
        vcm = value["vcm"];
        vrefp = value["vrefp"];
        vrefn = value["vrefn"];
        out_low = value["out_low"];
        out_high = value["out_high"];
        delay_high = value["dac_delay_high"];
        delay_low = value["dac_delay_low"];
        edge_high = value["dac_edge_high"];
        edge_low = value["dac_edge_low"];
        noise_sigma = value["noise_density"] * $sqrt(1.0 / (2.0 * STEP));
        ron_high = value["dac_ron_high"];
        ron_low = value["dac_ron_low"];
        timer_tau = value["timer_tau"];
        q1_low = value["t9"] + value["q1_trip_low"];
        q1_middle = value["t12"] + value["q1_trip_mid"];
        q1_high = value["t15"] + value["q1_trip_high"];
        q2_low = value["t11"] + value["q2_trip_low"];
        q2_middle = value["t12"] + value["q2_trip_mid"];
        q2_high = value["t13"] + value["q2_trip_high"];
        timer_low_tap = value["t9"];
        timer_high_tap = value["t15"];
        timer_low_trip = value["timer_trip_low"];
        timer_high_trip = value["timer_trip_high"];
        dither_gain = value["timer_dither_gain"];
        latch_noise = value["timer_noise"];
        if (timer_tau <= 0.0 || dither_gain < 0.0 || latch_noise < 0.0)
            $fatal(1, "timer_tau must be positive, timer_dither_gain and timer_noise not negative");
        quantizer_wait = value["quantizer_delay"] / NANOSECOND;
        timer_wait = value["timer_delay"] / NANOSECOND;
        if (PAIRS == 2) begin
            q3_low = value["t11"] + value["q3_trip_low"];
            q3_middle = value["t12"] + value["q3_trip_mid"];
            q3_high = value["t13"] + value["q3_trip_high"];
            q4_low = value["t11"] + value["q4_trip_low"];
            q4_middle = value["t12"] + value["q4_trip_mid"];
            q4_high = value["t13"] + value["q4_trip_high"];
            out_b_low = value["out_b_low"];
            out_b_high = value["out_b_high"];
        end
        connect_inputs();
        discretise();

        // the true drivers idle at vrefp, the complementary ones at vrefn
        set_port(0, 1'b1);
        set_port(1, 1'b0);
        set_port(2, 1'b1);
        set_port(3, 1'b0);
        set_port(4, 1'b1);
        set_port(5, 1'b0);
        set_port(6, 1'b1);
        // integrator outputs may start off vcm, with the virtual grounds at vcm
        start1 = plusarg_number("start1", 0.0, 0);
        start2 = plusarg_number("start2", 0.0, 0);
        for (int row = 0; row < STATES; row++) state[row] = row % 2 == 1 ? 0.0 : vcm;
        state[0] += start1;
        state[1] += start1;
        state[2] += start2;
        state[3] += start2;
        q1 = 3'b000;
        q2 = 3'b000;
        q3 = 3'b000;
        q4 = 3'b000;
        timer_low = 1'b0;
        timer_high = 1'b0;
        clk = 1'b0;

        forever begin
            #((now() + STEPS_PER_EDGE * STEP) / NANOSECOND - $realtime);
            drive_port(0, !pwm1, now());
            drive_port(1, !pwm1_n, now());
            drive_port(2, !pwm2, now());
            // pair B's drivers follow their pwm inputs whether pair B is there or not
            drive_port(3, !pwm2_n, now());
            drive_port(4, !pwm3, now());
            drive_port(5, !pwm3_n, now());
            drive_port(6, !pwm4, now());
            repeat (STEPS_PER_EDGE) advance();
            clk = !clk;
        end
    end

    // quantizers: q high while the output lies below tap plus trip
    function automatic logic [2:0] thermometer(real voltage, real low, real middle, real high);
        return {voltage < high, voltage < middle, voltage < low};
    endfunction

    // stage-1 output in code units, unquantised, for the reference weight
    always @(posedge sample_clk) begin
        readout1 <= 1.5 + (q1_middle - state[0]) / ((q1_high - q1_low) / 2.0);
        readout2 <= 1.5 + (q2_middle - state[2]) / ((q2_high - q2_low) / 2.0);
        q1 <= #(quantizer_wait) thermometer(state[0], q1_low, q1_middle, q1_high);
        q2 <= #(quantizer_wait) thermometer(state[2], q2_low, q2_middle, q2_high);
        if (PAIRS == 2) begin
            q3 <= #(quantizer_wait) thermometer(state[4], q3_low, q3_middle, q3_high);
            q4 <= #(quantizer_wait) thermometer(state[6], q4_low, q4_middle, q4_high);
        end
    end

    // rc_timer replica, charging from vrefn toward vrefp once the switch opens
    // The dither string adds dither_gain times the string's conductance while it is switched
    // in, so the ramp runs ahead by that much time.
    real opened = -1.0;
    real dither_started = 0.0;
    real lead = 0.0;

    function automatic real replica(real time_point);
        real elapsed;
        if (timer_discharge) return vrefn;
        elapsed = time_point - opened + lead;
        if (timer_dither) elapsed += dither_gain * (time_point - dither_started);
        return vrefp - (vrefp - vrefn) * $exp(-elapsed / timer_tau);
    endfunction

    always @(negedge timer_discharge) begin
        opened = now();
        lead = 0.0;
    end

    always @(posedge timer_dither) dither_started = now();
    always @(negedge timer_dither) lead += dither_gain * (now() - dither_started);

    // Each latch decides on its own input-referred trip and a seeded noise sample; chopped,
    // it sees tap less ramp and the logic reads the inverted decision.
    // timer_noise is an estimate, since ngspice gives no noise of a clocked latch.
    function automatic bit decide(real tap, real trip);
        real difference = timer_chop ? tap - replica(now()) : replica(now()) - tap;
        return difference > trip + latch_noise * gaussian();
    endfunction

    always @(posedge timer_clock) begin
        timer_low <= #(timer_wait) decide(timer_low_tap, timer_low_trip);
        timer_high <= #(timer_wait) decide(timer_high_tap, timer_high_trip);
    end

endmodule
