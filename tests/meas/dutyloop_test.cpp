// Duty loop stand-in tests
#include "check.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

namespace {

std::string loop_tool() { return check::bin_dir() + "/tisdq-dutyloop"; }

double figure(const std::string& out, const std::string& name) {
    std::istringstream lines(out);
    std::string line;
    while (std::getline(lines, line))
        if (line.compare(0, name.size() + 3, name + " = ") == 0) return std::stod(line.substr(name.size() + 3));
    return NAN;
}

// Duty 25 % at code 0 rising 0.4 % a code, so 50 % lies at code 62.5, measured every 8 codes.
std::string linear_table() {
    std::string path = check::scratch_dir() + "/loop_linear.table";
    std::ofstream file(path);
    file << "# code duty_pct split_pct\n";
    for (int code = 0; code <= 127; code += (code == 120 ? 7 : 8)) file << code << " " << 25 + 0.4 * code << " 50\n";
    return path;
}

std::string loop_command(const std::string& table, double threshold0, double threshold1, const std::string& extra = "") {
    return loop_tool() + " loop --table " + table + " --threshold0 " + check::show(threshold0) + " --threshold1 " +
           check::show(threshold1) + " " + extra + " 2>/dev/null";
}

// Ideal chopped detector on a ramp of ck - ckb, with a comparator offset in volts.
// With chop low it sets up when ckb is above ck by more than the offset.
std::string detector_table(double offset, bool reversed) {
    std::string path = check::scratch_dir() + "/loop_detector.txt";
    const double clock = 1.333e-9, vdd = 0.7, span = 20e-3, ramp = 100e-9, rise = 20e-12;
    const double stop = 2 * ramp;
    auto difference = [&](double t) { return t < ramp ? -span + 2 * span * t / ramp : span - 2 * span * (t - ramp) / ramp; };
    std::vector<double> clock_edges, chop_edges;
    for (double t = clock / 2; t < stop; t += clock) {
        clock_edges.push_back(t);
        clock_edges.push_back(t + clock / 2);
        chop_edges.push_back(t + clock / 2);
    }
    auto decision = [&](double t) {
        long k = static_cast<long>(std::floor((t - clock / 2 - 0.1e-9) / clock));
        if (k < 0) return 0.0;
        double at = clock / 2 + k * clock;
        bool chop = k % 2 == 1;
        double d = difference(at);
        bool up = chop ? d > offset : -d > offset;
        return (up != reversed) ? vdd : 0.0;
    };
    auto clk = check::sample("v(clk)", stop, 5e-12, [&](double t) { return check::ramp_wave(t, clock_edges, rise, 0, vdd, 0); });
    auto chop = check::sample("v(chop)", stop, 5e-12, [&](double t) { return check::ramp_wave(t, chop_edges, rise, 0, vdd, 0); });
    auto up = check::sample("v(up)", stop, 5e-12, decision);
    auto ck = check::sample("v(ck)", stop, 5e-12, [&](double t) { return vdd / 2 + difference(t) / 2; });
    auto ckb = check::sample("v(ckb)", stop, 5e-12, [&](double t) { return vdd / 2 - difference(t) / 2; });
    check::write_table(path, {clk, chop, up, ck, ckb});
    return path;
}

std::string threshold_command(const std::string& table) {
    return loop_tool() + " threshold " + table + " --clk clk --chop chop --up up --ck ck --ckb ckb --vdd 0.7 2>/dev/null";
}

}  // namespace

TEST(loop_linear_table_known_code) {
    std::string out;
    EXPECT(check::run(loop_command(linear_table(), 50, 50), &out) == 0);
    EXPECT_NEAR(figure(out, "code"), 62, 0);
    EXPECT_NEAR(figure(out, "margin"), 62, 0);
    EXPECT_NEAR(figure(out, "failed"), 0, 0);
    EXPECT_NEAR(figure(out, "decisions"), 128, 0);
    EXPECT_NEAR(figure(out, "duty_pct"), 49.8, 1e-9);
}

TEST(loop_offset_beyond_range_fails) {
    std::string out;
    EXPECT(check::run(loop_command(linear_table(), 80, 50), &out) == 1);
    EXPECT_NEAR(figure(out, "failed"), 1, 0);
    EXPECT_NEAR(figure(out, "code_chop0"), 127, 0);
    EXPECT_NEAR(figure(out, "margin"), 0, 0);
    EXPECT(figure(out, "decisions") < 128);

    // From code 40 the falling phase reaches code 0 well inside the 128 decisions.
    EXPECT(check::run(loop_command(linear_table(), 50, 10, "--start 40"), &out) == 1);
    EXPECT_NEAR(figure(out, "code_chop1"), 0, 0);
    EXPECT_NEAR(figure(out, "code_chop0"), 62, 1);
}

TEST(loop_opposite_offsets_average_out) {
    // Offsets of 1.2 % put the phases 3 codes either side of 62.5
    std::string out, trace = check::scratch_dir() + "/loop.trace";
    EXPECT(check::run(loop_command(linear_table(), 51.2, 48.8, "--trace " + trace), &out) == 0);
    EXPECT_NEAR(figure(out, "code_chop0"), 66, 0);
    EXPECT_NEAR(figure(out, "code_chop1"), 60, 0);
    EXPECT_NEAR(figure(out, "code"), 63, 0);
    EXPECT(std::fabs(figure(out, "code") - 62.5) <= 0.5);

    std::ifstream file(trace);
    std::string line;
    int lines = 0;
    while (std::getline(file, line))
        if (!line.empty() && line[0] != '#') ++lines;
    EXPECT(lines == 129);
}

TEST(loop_steps_as_the_logic_does) {
    // Phase 0 first, one code a decision, and the mean of 67 and 62 rounded up to 65 as in duty_loop.sv
    std::string out;
    EXPECT(check::run(loop_command(linear_table(), 60, 40, "--decisions 5"), &out) == 0);
    EXPECT_NEAR(figure(out, "code_chop0"), 67, 0);
    EXPECT_NEAR(figure(out, "code_chop1"), 62, 0);
    EXPECT_NEAR(figure(out, "code"), 65, 0);
    EXPECT_NEAR(figure(out, "decisions"), 5, 0);
}

TEST(loop_refuses_a_bad_table) {
    std::string path = check::scratch_dir() + "/loop_bad.table";
    std::ofstream(path) << "0 40\n";
    EXPECT(check::run(loop_command(path, 50, 50)) == 2);
    std::ofstream(path) << "0 40\n140 60\n";
    EXPECT(check::run(loop_command(path, 50, 50)) == 2);
}

TEST(threshold_known_offset) {
    // A 5 mV offset puts chop low at -5 mV and chop high at +5 mV
    std::string out;
    EXPECT(check::run(threshold_command(detector_table(5e-3, false)), &out) == 0);
    EXPECT_NEAR(figure(out, "threshold_chop0_mv"), -5, 0.6);
    EXPECT_NEAR(figure(out, "threshold_chop1_mv"), 5, 0.6);
    EXPECT_NEAR(figure(out, "duty_chop0_pct"), 50 - 100 * 5e-3 / 1.4, 0.05);
    EXPECT_NEAR(figure(out, "offset_mv"), -5, 0.6);
    EXPECT_NEAR(figure(out, "flips_chop0"), 2, 0);
    EXPECT_NEAR(figure(out, "flips_chop1"), 2, 0);
}

TEST(threshold_refuses_a_reversed_detector) {
    EXPECT(check::run(threshold_command(detector_table(5e-3, true))) == 2);
}
