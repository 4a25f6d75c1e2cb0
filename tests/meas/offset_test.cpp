// Offset measurement tests
#include "check.hpp"

#include "meas/error.hpp"
#include "meas/offset.hpp"

#include <cmath>
#include <fstream>
#include <algorithm>
#include <sstream>

namespace {

const double period = 166.667e-12;
const double first = 300e-12;

// A sampler seen by the bench: the input before each decision and the q that follows it.
struct Trace {
    std::string name;
    std::vector<double> inputs;  // one a decision, volts
    double trip;                 // q is high when the input is above it
    double code;
};

// Clock, then for each trace its input, q and code columns, decisions at first + k period.
std::string write_case(const std::string& file, const std::vector<Trace>& traces) {
    std::string path = check::scratch_dir() + "/" + file;
    size_t decisions = 0;
    for (const auto& trace : traces) decisions = std::max(decisions, trace.inputs.size());
    double stop = first + decisions * period;
    std::vector<double> edges;
    for (size_t k = 0; k < decisions; ++k) {
        edges.push_back(first + k * period);
        edges.push_back(first + (k + 0.5) * period);
    }
    std::vector<meas::Waveform> columns;
    columns.push_back(check::sample("v(ck)", stop, 1e-12, [&](double t) { return check::ramp_wave(t, edges, 10e-12, 0, 0.7, 0); }));
    for (const auto& trace : traces) {
        auto index = [&](double t) { return std::max(0.0, std::floor((t - first + 0.5 * period) / period)); };
        columns.push_back(check::sample(trace.name + "_in", stop, 1e-12, [&](double t) {
            size_t k = std::min<size_t>(index(t), trace.inputs.size() - 1);
            return trace.inputs[k];
        }));
        columns.push_back(check::sample(trace.name + "_q", stop, 1e-12, [&](double t) {
            double since = t - first;
            if (since < 30e-12) return 0.0;
            size_t k = std::min<size_t>(std::floor((since - 30e-12) / period), trace.inputs.size() - 1);
            return trace.inputs[k] > trace.trip ? 0.7 : 0.0;
        }));
        columns.push_back(check::sample(trace.name + "_code", stop, 1e-12, [&](double) { return trace.code; }));
    }
    check::write_table(path, columns);
    return path;
}

std::string write_spec(const std::string& file, const std::vector<std::string>& lines) {
    std::string path = check::scratch_dir() + "/" + file;
    std::ofstream out(path);
    for (const auto& line : lines) out << line << "\n";
    return path;
}

double figure(const std::string& out, const std::string& name) {
    std::istringstream lines(out);
    std::string line;
    while (std::getline(lines, line))
        if (line.compare(0, name.size() + 3, name + " = ") == 0) return std::stod(line.substr(name.size() + 3));
    return NAN;
}

// Trim window: decisions 0 to 2 at the input with the trim running. After window: 3 to 7.
// Ruler: decisions 0 to 3 at code 8, 4 to 7 at code 56.
std::string windows() {
    auto at = [](double k) {
        char text[32];
        std::snprintf(text, sizeof text, "%.6e", first + k * period);
        return std::string(text);
    };
    return " --trim " + at(-0.25) + ":" + at(2.75) + " --after " + at(2.75) + ":" + at(7.75) + " --ruler 'v(ck),r_q,r_in'" +
           " --ruler-low " + at(-0.25) + ":" + at(3.75) + " --ruler-high " + at(3.75) + ":" + at(7.75) +
           " --ruler-codes 8:56";
}

// A sampler whose input with the trim running is cal and whose trip point lies at cal + offset,
// searched 6, 3, 1.5 and 0.75 mV against q as the bench does.
Trace searched(const std::string& name, double cal, double offset, double code) {
    Trace trace{name, {cal, cal, cal}, cal + offset, code};
    double input = cal, move = 6e-3;
    for (int k = 0; k < 5; ++k) {
        trace.inputs.push_back(input);
        input += input > trace.trip ? -move : move;
        move /= 2;
    }
    return trace;
}

// The ruler: trip points at -60 mV (code 8) and +84 mV (code 56), a 3 mV step.
Trace ruler() {
    Trace trace{"r", {-70e-3, -65e-3, -61e-3, -59e-3, 80e-3, 83e-3, 85e-3, 90e-3}, 0, 8};
    return trace;
}

// q follows the ruler's trip point of the code in force.
std::string ruler_case(const std::string& file, const std::vector<Trace>& samplers) {
    std::vector<Trace> traces = samplers;
    traces.push_back(ruler());
    std::string path = write_case(file, traces);

    // rewrite the ruler's q for its second trip point
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    in.close();
    std::istringstream lines(text.str());
    std::string header, line, out;
    std::getline(lines, header);
    out = header + "\n";
    std::istringstream names(header);
    std::vector<std::string> columns;
    for (std::string name; names >> name;) columns.push_back(name);
    size_t q = std::find(columns.begin(), columns.end(), "r_q") - columns.begin();
    while (std::getline(lines, line)) {
        std::istringstream cells(line);
        std::vector<double> values;
        for (double value; cells >> value;) values.push_back(value);
        double since = values[0] - first;
        if (since >= 30e-12) {
            size_t k = std::min<size_t>(std::floor((since - 30e-12) / period), 7);
            double trip = k < 4 ? -60e-3 : 84e-3;
            values[q] = ruler().inputs[k] > trip ? 0.7 : 0.0;
        }
        char cell[32];
        for (double value : values) {
            std::snprintf(cell, sizeof cell, " %.8e", value);
            out += cell;
        }
        out += "\n";
    }
    std::ofstream(path) << out;
    return path;
}

// Codes after each of the seven trim decisions, and whether the last one finds the code at an end.
struct TrimCase {
    std::string decisions;  // '1' for q high
    std::vector<int> codes;
    bool at_end;
};

const std::vector<TrimCase>& trim_cases() {
    static const std::vector<TrimCase> cases = {
        {"1111111", {48, 56, 60, 62, 63, 63, 63}, true},
        {"1111110", {48, 56, 60, 62, 63, 63, 63}, false},
        {"1111101", {48, 56, 60, 62, 63, 62, 62}, false},
        {"0000000", {16, 8, 4, 2, 1, 0, 0}, true},
        {"0000001", {16, 8, 4, 2, 1, 0, 0}, false},
        {"0000010", {16, 8, 4, 2, 1, 1, 1}, false},
        {"1010101", {48, 40, 44, 42, 43, 42, 42}, false},
        {"0101010", {16, 24, 20, 22, 21, 21, 21}, false},
        {"0110010", {16, 24, 28, 26, 25, 25, 25}, false},
    };
    return cases;
}

std::string root_dir() { return check::case_dir() + "/../../.."; }

// Run rtl/offset_trim.sv in Icarus on one decision string and read its code after each decision.
bool run_logic_trim(const std::string& decisions, std::vector<int>* codes, bool* at_end) {
    const std::string folder = check::scratch_dir() + "/trim_logic";
    check::run("mkdir -p " + folder);
    std::ofstream(folder + "/trim_tb.sv") << R"(`timescale 1ns/1ps
module trim_tb;
  logic clk = 0, rst_n = 0, clear = 0, decide = 0, high = 0;
  logic [5:0] code;
  logic done, at_end;
  string decisions;
  offset_trim search (.clk(clk), .rst_n(rst_n), .clear(clear), .decide(decide), .high(high),
                      .code(code), .done(done), .at_end(at_end));
  always #1 clk = ~clk;
  initial begin
    if (!$value$plusargs("decisions=%s", decisions)) $fatal(1, "no decisions given");
    #3 rst_n = 1;
    @(negedge clk);
    for (int k = 0; k < decisions.len(); k++) begin
      high = decisions[k] == "1";
      decide = 1;
      @(negedge clk);
      decide = 0;
      repeat (2) @(negedge clk);
      $display("decision %0d code %0d done %0d at_end %0d", k, code, done, at_end);
    end
    clear = 1;
    @(negedge clk);
    clear = 0;
    $display("cleared code %0d done %0d at_end %0d", code, done, at_end);
    $finish;
  end
endmodule
)";
    std::string out;
    std::string build = "cd " + folder + " && iverilog -g2012 -o trim_tb.vvp " + root_dir() + "/rtl/offset_trim.sv trim_tb.sv 2>&1";
    if (check::run(build, &out) != 0) {
        check::fail("iverilog could not build the trim test: " + out, __FILE__, __LINE__);
        return false;
    }
    if (check::run("cd " + folder + " && vvp -n trim_tb.vvp +decisions=" + decisions, &out) != 0) {
        check::fail("vvp failed on the trim test: " + out, __FILE__, __LINE__);
        return false;
    }
    std::istringstream lines(out);
    std::string line;
    bool cleared = false;
    codes->clear();
    while (std::getline(lines, line)) {
        int k, code, done, end;
        if (std::sscanf(line.c_str(), "decision %d code %d done %d at_end %d", &k, &code, &done, &end) == 4) {
            codes->push_back(code);
            *at_end = end == 1;
            EXPECT(done == (k == 6 ? 1 : 0));
        } else if (std::sscanf(line.c_str(), "cleared code %d done %d at_end %d", &code, &done, &end) == 3) {
            cleared = code == 32 && done == 0 && end == 0;
        }
    }
    EXPECT(cleared);
    return codes->size() == decisions.size();
}

// Run the bench's trim_search in ngspice on one decision string, even and odd side, and read both
// codes after each decision.
bool run_bench_trim(const std::string& decisions, std::vector<int>* even, std::vector<int>* odd) {
    const std::string folder = check::scratch_dir() + "/trim_bench";
    const double t0 = 250e-12, period = 166.667e-12;
    check::run("mkdir -p " + folder);

    // bench elements from the bench's own library
    std::string elements;
    std::string emit = "t0=" + check::show(t0) + " T=" + check::show(period) + " && source " + root_dir() +
                       "/benches/lib/offset_trim.sh && trim_windows && trim_search cde e qe && trim_search cdo o qo";
    if (check::run("bash -c '" + emit + "'", &elements) != 0) {
        check::fail("benches/lib/offset_trim.sh did not write the trim elements", __FILE__, __LINE__);
        return false;
    }

    // q of decision k from 20 ps after its clock rise, odd side half a period later
    auto pwl = [&](double shift) {
        std::string points = "pwl(0 0";
        char point[80];
        double previous = 0;
        for (size_t k = 0; k < decisions.size(); ++k) {
            double at = t0 + shift + k * period + 20e-12, level = decisions[k] == '1' ? 0.7 : 0.0;
            std::snprintf(point, sizeof point, " %.6e %.2f %.6e %.2f", at, previous, at + 5e-12, level);
            points += point;
            previous = level;
        }
        return points + ")";
    };
    std::string deck = "* trim search known answers\n.param vdd=0.7\n" + elements;
    deck += "vqe qe 0 " + pwl(0) + "\n";
    deck += "vqo qo 0 " + pwl(period / 2) + "\n";
    double stop = t0 + (decisions.size() + 1) * period;
    deck += ".control\ntran 1p " + check::show(stop) + " 0 1p\n";
    char line[160];
    for (size_t k = 0; k < decisions.size(); ++k) {
        std::snprintf(line, sizeof line, "meas tran ce%zu find v(cde) at=%.6e\nmeas tran co%zu find v(cdo) at=%.6e\n", k,
                      t0 + k * period + 150e-12, k, t0 + (k + 0.5) * period + 150e-12);
        deck += line;
    }
    deck += ".endc\n.end\n";
    std::ofstream(folder + "/trim.sp") << deck;

    std::string out;
    if (check::run("cd " + folder + " && ngspice -b trim.sp 2>&1", &out) != 0 || out.find("Error") != std::string::npos) {
        check::fail("ngspice did not run the trim deck cleanly: " + out, __FILE__, __LINE__);
        return false;
    }
    even->assign(decisions.size(), -1);
    odd->assign(decisions.size(), -1);
    std::istringstream lines(out);
    std::string text;
    while (std::getline(lines, text)) {
        char side;
        unsigned k;
        double value;
        if (std::sscanf(text.c_str(), " c%c%u = %lf", &side, &k, &value) == 3 && k < decisions.size()) {
            if (std::fabs(value - std::round(value)) > 0.01) check::fail("bench code " + text + " is not whole", __FILE__, __LINE__);
            (side == 'e' ? *even : *odd)[k] = static_cast<int>(std::lround(value));
        }
    }
    return true;
}

std::string show_codes(const std::vector<int>& codes) {
    std::string text;
    for (int code : codes) text += " " + std::to_string(code);
    return text;
}

}  // namespace

TEST(offset_trim_logic_and_bench_agree) {
    for (const auto& trim : trim_cases()) {
        std::vector<int> logic, even, odd;
        bool at_end = false;
        if (!run_logic_trim(trim.decisions, &logic, &at_end) || !run_bench_trim(trim.decisions, &even, &odd)) {
            check::fail("decisions " + trim.decisions + " did not run", __FILE__, __LINE__);
            continue;
        }
        if (logic != trim.codes || even != trim.codes || odd != trim.codes)
            check::fail("decisions " + trim.decisions + ": expected" + show_codes(trim.codes) + ", logic" + show_codes(logic) +
                            ", bench even" + show_codes(even) + ", bench odd" + show_codes(odd),
                        __FILE__, __LINE__);
        EXPECT(at_end == trim.at_end);
    }
}

TEST(offset_trip_point_brackets_the_decisions) {
    std::vector<meas::Decision> decisions = {{0, 2e-3, true}, {1, -4e-3, false}, {2, -1e-3, false}, {3, 0.5e-3, true}};
    auto point = meas::trip_point(decisions, "case");
    EXPECT(point.bracketed);
    EXPECT_NEAR(point.below, -1e-3, 1e-12);
    EXPECT_NEAR(point.above, 0.5e-3, 1e-12);
    EXPECT_NEAR(point.trip, -0.25e-3, 1e-12);

    // every decision high: the trip point lies below the lowest input
    auto beyond = meas::trip_point({{0, 2e-3, true}, {1, -4e-3, true}}, "case");
    EXPECT(!beyond.bracketed);
    EXPECT_NEAR(beyond.trip, -4e-3, 1e-12);

    EXPECT_ERROR(meas::trip_point({{0, 2e-3, false}, {1, 1e-3, true}}, "case"));
    EXPECT_ERROR(meas::trip_point({}, "case"));
}

TEST(tool_offset_known_offsets) {
    // seed 1: +2 mV at the input, trip 1.1 mV below it, code 30; seed 2: -5 mV, trip 2.6 mV above, code 36
    std::string table = ruler_case("offset_known.txt", {searched("a", 2e-3, -1.1e-3, 30), searched("b", -5e-3, 2.6e-3, 36)});
    std::string spec = write_spec("offset_known.spec", {"1 even v(ck) a_q a_in a_code", "1 odd v(ck) b_q b_in b_code",
                                                       "2 even v(ck) b_q b_in b_code", "2 odd v(ck) a_q a_in a_code"});
    std::string tool = check::bin_dir() + "/tisdq-offset", out;
    std::string table_file = check::scratch_dir() + "/offset_known.rows";
    EXPECT(check::run(tool + " " + table + " " + spec + windows() + " --prefix sch_ --table " + table_file + " 2>/dev/null", &out) == 0);

    // searched brackets: seed 1 between -1.5 and -0.75 mV, seed 2 between 2.25 and 3 mV
    EXPECT_NEAR(figure(out, "sch_offset_max_mv"), 2.625, 1e-6);
    EXPECT_NEAR(figure(out, "sch_offset_seeds"), 2, 0);
    EXPECT_NEAR(figure(out, "sch_trim_step_mv"), 3.0, 0.01);

    // before trim: 2.625 + (32 - 36) * 3 = -9.375 mV, the largest in size
    EXPECT_NEAR(figure(out, "sch_offset_before_computed_max_mv"), 9.375, 0.05);
    std::ifstream rows(table_file);
    std::string text((std::istreambuf_iterator<char>(rows)), std::istreambuf_iterator<char>());
    EXPECT(text.find("1 even 30 4.875 -1.125") != std::string::npos);
    EXPECT(text.find("1 odd 36 -9.375 2.625") != std::string::npos);
}

TEST(tool_offset_worst_in_both_orders_and_signs) {
    // a larger negative offset must win over a smaller positive one, listed either way
    std::string table = ruler_case("offset_order.txt", {searched("a", 0, -3.3e-3, 32), searched("b", 0, 1.6e-3, 32)});
    std::string tool = check::bin_dir() + "/tisdq-offset", out;
    for (const auto& order : {std::vector<std::string>{"1 even v(ck) a_q a_in a_code", "1 odd v(ck) b_q b_in b_code"},
                              std::vector<std::string>{"1 even v(ck) b_q b_in b_code", "1 odd v(ck) a_q a_in a_code"}}) {
        std::string spec = write_spec("offset_order.spec", order);
        EXPECT(check::run(tool + " " + table + " " + spec + windows() + " 2>/dev/null", &out) == 0);
        EXPECT_NEAR(figure(out, "offset_max_mv"), 3.375, 1e-6);
        EXPECT_NEAR(figure(out, "offset_seeds"), 1, 0);
    }
}

TEST(tool_offset_beyond_the_search_is_a_bound) {
    // trip 20 mV above the input: the after search never sees a high decision
    std::string table = ruler_case("offset_beyond.txt", {searched("a", 0, 20e-3, 63), searched("b", 0, 1e-3, 32)});
    std::string spec = write_spec("offset_beyond.spec", {"1 even v(ck) a_q a_in a_code", "1 odd v(ck) b_q b_in b_code"});
    std::string tool = check::bin_dir() + "/tisdq-offset", out;
    EXPECT(check::run(tool + " " + table + " " + spec + windows() + " 2>/dev/null", &out) == 0);
    EXPECT_NEAR(figure(out, "offset_max_mv"), 11.25, 1e-6);
}

TEST(tool_offset_refuses_bad_input) {
    std::string table = ruler_case("offset_bad.txt", {searched("a", 0, 1e-3, 32)});
    std::string tool = check::bin_dir() + "/tisdq-offset";
    std::string good = write_spec("offset_good.spec", {"1 even v(ck) a_q a_in a_code"});
    EXPECT(check::run(tool + " " + table + " " + good + windows() + " >/dev/null 2>&1") == 0);

    // a missing column, a short spec line, a missing table, a missing window, a code off the grid
    std::string missing = write_spec("offset_missing.spec", {"1 even v(ck) a_q nothing a_code"});
    EXPECT(check::run(tool + " " + table + " " + missing + windows() + " >/dev/null 2>&1") == 2);
    std::string garbled = write_spec("offset_garbled.spec", {"1 even v(ck) a_q a_in"});
    EXPECT(check::run(tool + " " + table + " " + garbled + windows() + " >/dev/null 2>&1") == 2);
    EXPECT(check::run(tool + " " + table + ".none " + good + windows() + " >/dev/null 2>&1") == 2);
    EXPECT(check::run(tool + " " + table + " " + good + " --trim 1n:2n >/dev/null 2>&1") == 2);
    std::string odd_code = ruler_case("offset_code.txt", {searched("a", 0, 1e-3, 31.5)});
    EXPECT(check::run(tool + " " + odd_code + " " + good + windows() + " >/dev/null 2>&1") == 2);
}
