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

}  // namespace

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
    EXPECT_NEAR(figure(out, "sch_offset_before_max_mv"), 9.375, 0.05);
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
