// Command-line tests
#include "check.hpp"

#include "meas/prbs.hpp"
#include "meas/bits.hpp"
#include "meas/table.hpp"

#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

namespace {

std::string meas_tool() { return check::bin_dir() + "/tisdq-meas"; }
std::string stim_tool() { return check::bin_dir() + "/tisdq-stim"; }

// Every stdout line must be a figure.
bool only_figures(const std::string& out) {
    static const std::regex figure("[a-z0-9_]+ = -?[0-9.]+(e[-+]?[0-9]+)?");
    std::istringstream lines(out);
    std::string line;
    int count = 0;
    while (std::getline(lines, line)) {
        if (!std::regex_match(line, figure)) return false;
        ++count;
    }
    return count > 0;
}

double figure(const std::string& out, const std::string& name) {
    std::istringstream lines(out);
    std::string line;
    while (std::getline(lines, line))
        if (line.compare(0, name.size() + 3, name + " = ") == 0) return std::stod(line.substr(name.size() + 3));
    return NAN;
}

// A 40 % clock and its copy 9 ps later, as a wrdata table.
std::string clock_table() {
    std::string path = check::scratch_dir() + "/clock.txt";
    const double period = 166.667e-12;
    std::vector<double> edges;
    for (double t = 20e-12; t < 2e-9; t += period) {
        edges.push_back(t);
        edges.push_back(t + 0.4 * period);
    }
    auto ck = check::sample("v(ck)", 2e-9, 1e-12, [&](double t) { return check::ramp_wave(t, edges, 12e-12, 0, 0.7, 0); });
    auto late = check::sample("v(xdut.ck_late)", 2e-9, 1e-12, [&](double t) { return ck.at(t - 9e-12); });
    auto current = check::sample("i(vdd)", 2e-9, 1e-12, [](double) { return -1.5e-3; });
    check::write_table(path, {ck, late, current});
    return path;
}

}  // namespace

TEST(tool_duty_and_delay_figures) {
    std::string table = clock_table(), out;
    EXPECT(check::run(meas_tool() + " duty " + table + " 'v(ck)' --level 0.35 2>/dev/null", &out) == 0);
    EXPECT(only_figures(out));
    EXPECT_NEAR(figure(out, "duty_pct"), 40.0, 0.01);

    EXPECT(check::run(meas_tool() + " delay " + table + " ck xdut.ck_late --level 350m --edge rise 2>/dev/null", &out) == 0);
    EXPECT(only_figures(out));
    EXPECT_NEAR(figure(out, "delay_ps"), 9.0, 0.01);

    EXPECT(check::run(meas_tool() + " energy " + table + " 'i(vdd)' --vdd 0.7 --bits 24 --prefix sch_ 2>/dev/null", &out) == 0);
    EXPECT_NEAR(figure(out, "sch_power_mw"), 1.05, 1e-6);
    EXPECT_NEAR(figure(out, "sch_energy_pj_per_bit"), 1.05e-3 * 2e-9 / 24 * 1e12, 1e-6);
}

TEST(tool_bits_reports_errors_and_slip) {
    // Build a demux output table carrying bits 8 onwards of the sent stream
    auto sent = meas::Prbs7(0x3c).take(96);
    const double word = 666.667e-12;
    long words = 16;
    double stop = (words + 1) * word;
    std::vector<meas::Waveform> columns;
    columns.push_back(check::sample("v(wclk)", stop, 2e-12, [&](double t) {
        return (t < words * word && std::fmod(t, word) < word / 2) ? 0.7 : 0.0;
    }));
    for (int line = 0; line < 4; ++line)
        columns.push_back(check::sample("v(q" + std::to_string(line) + ")", stop, 2e-12, [&](double t) {
            long k = std::min(words - 1, static_cast<long>(t / word));
            int bit = sent[8 + 4 * k + line];
            if (k == 5 && line == 2) bit ^= 1;
            return bit ? 0.7 : 0.0;
        }));
    std::string table = check::scratch_dir() + "/words.txt", bits = check::scratch_dir() + "/sent.bits", out;
    check::write_table(table, columns);
    std::ofstream(bits) << meas::bits_text(sent) << "\n";

    std::string command = meas_tool() + " bits " + table + " --clock wclk --data q0,q1,q2,q3 --level 0.35 --sent " + bits;
    EXPECT(check::run(command + " --slip 8 2>/dev/null", &out) == 0);
    EXPECT(only_figures(out));
    EXPECT(figure(out, "errors") == 1);
    EXPECT(figure(out, "bits") == 64);
    EXPECT(figure(out, "slip") == 8);

    EXPECT(check::run(command + " --search 2>/dev/null", &out) == 0);
    EXPECT(figure(out, "slip") == 8);
    EXPECT(figure(out, "errors") == 1);
}

TEST(tool_frame_takes_the_clock_bit) {
    // Two bursts of 16 bits on +-0.1 V, 470 ps late, and a strobe that rises
    // 0.2 UI after the centres of bits -3, -1, 1 and on, its first rise late
    const double ui = 83.333e-12, delay = 470e-12, launch = 0.5e-9, period = 48 * ui;
    std::vector<meas::Bits> sent = {meas::Prbs7(0x19).take(16), meas::Prbs7(0x66).take(16)};
    std::vector<double> edges;
    int level = 0;
    for (size_t b = 0; b < sent.size(); ++b) {
        for (size_t j = 0; j <= sent[b].size(); ++j) {
            int next = j < sent[b].size() ? sent[b][j] : 0;
            if (next != level) edges.push_back(launch + b * period + delay + j * ui);
            level = next;
        }
    }
    std::vector<double> clock;
    for (long bit = -3; bit < 16; bit += 2) {
        double rise = launch + delay + (bit + 0.7) * ui + (bit == -3 ? 30e-12 : 0);
        clock.push_back(rise);
        clock.push_back(rise + ui);
    }
    double stop = launch + period + delay + 24 * ui;
    auto p = check::sample("v(outp)", stop, 1e-12, [&](double t) { return 0.4 + check::ramp_wave(t, edges, 8e-12, -0.05, 0.05, 0); });
    auto n = check::sample("v(outn)", stop, 1e-12, [&](double t) { return 0.4 - check::ramp_wave(t, edges, 8e-12, -0.05, 0.05, 0); });
    auto ck = check::sample("v(ck)", stop, 1e-12, [&](double t) { return check::ramp_wave(t, clock, 10e-12, 0, 0.7, 0); });
    std::string table = check::scratch_dir() + "/frame.txt", bits = check::scratch_dir() + "/frame.bits", out;
    check::write_table(table, {p, n, ck});
    std::ofstream(bits) << meas::bits_text(sent[0]) << "\n" << meas::bits_text(sent[1]) << "\n";

    std::string command = meas_tool() + " frame " + table + " 'v(outp)' 'v(outn)' 'v(ck)' --ui 83.333p --level 0.35 --sent " +
                          bits + " --data-start 0.5n --burst-period 4n --prefix frame_";
    EXPECT(check::run(command + " 2>/dev/null", &out) == 0);
    EXPECT(only_figures(out));
    EXPECT(figure(out, "frame_bit") == -3);
    EXPECT(figure(out, "frame_edges") == 8);
    EXPECT_NEAR(figure(out, "frame_offset_ui"), 0.2, 0.02);
    EXPECT_NEAR(figure(out, "frame_offset_worst_ui"), 0.2, 0.02);
    EXPECT_NEAR(figure(out, "frame_delay_ps"), 470, 2);
    EXPECT_NEAR(figure(out, "frame_height_mv"), 200, 1);
    EXPECT_NEAR(figure(out, "frame_clock_ps"), (launch + delay - 2.3 * ui) * 1e12 + 30, 1);

    // Swapped inputs and a strobe on the crossings must fail
    EXPECT(check::run(meas_tool() + " frame " + table + " 'v(outn)' 'v(outp)' 'v(ck)' --ui 83.333p --level 0.35 --sent " + bits +
                          " --data-start 0.5n --burst-period 4n 2>/dev/null", &out) == 2);
    EXPECT(check::run(command + " --tolerance 0.15 2>/dev/null", &out) == 2);
}

TEST(tool_input_errors_exit_2) {
    std::string table = clock_table(), out;
    const std::string cases = check::case_dir();
    const std::vector<std::string> commands = {
        meas_tool() + " duty " + check::scratch_dir() + "/missing.txt 'v(ck)' --level 0.35",
        meas_tool() + " duty " + table + " 'v(nothing)' --level 0.35",
        meas_tool() + " duty " + cases + "/garbled.txt 'v(ck)' --level 0.35",
        meas_tool() + " duty " + cases + "/nan.txt 'v(ck)' --level 0.35",
        meas_tool() + " duty " + cases + "/backwards.txt 'v(ck)' --level 0.35",
        meas_tool() + " duty " + cases + "/short-row.txt 'v(ck)' --level 0.35",
        meas_tool() + " duty " + cases + "/no-time.txt 'v(ck)' --level 0.35",
        meas_tool() + " duty " + cases + "/cut-line.txt 'v(ck)' --level 0.35",
        meas_tool() + " duty " + cases + "/trailing.txt 'v(ck)' --level 0.35",
        meas_tool() + " gate-code --table " + cases + "/cut-table.txt --target 3n --grid 1.333n",
        meas_tool() + " gate-code --table " + cases + "/trailing-table.txt --target 3n --grid 1.333n",
        meas_tool() + " duty " + table + " 'v(ck)'",
        meas_tool() + " duty " + table + " 'v(ck)' --level 0.35 --colour red",
        meas_tool() + " duty " + table + " 'v(ck)' --level 0.35x",
        meas_tool() + " delay " + table + " ck ck_nothing --level 0.35",
        meas_tool() + " eye " + table + " 'v(ck)' 'v(ck)' --ui 83.333p",
        meas_tool() + " energy " + table + " 'i(vdd)' --vdd 0.7 --from 3n --to 4n",
        meas_tool() + " frame " + table + " 'v(ck)' 'v(xdut.ck_late)' 'v(ck)' --ui 83.333p --level 0.35 --sent " + cases + "/garbled.txt --data-start 0",
        meas_tool() + " frame " + table + " 'v(ck)' 'v(xdut.ck_late)' 'v(ck)' --ui 83.333p --level 0.35 --sent " + check::scratch_dir() + "/missing.bits --data-start 0",
        meas_tool() + " wobble " + table,
        meas_tool() + " gate-code --table " + cases + "/garbled.txt --target 3n --grid 1.333n",
        meas_tool() + " centre-code --clock 1n --centre 1.02n --ui 83.333p --slope-ps 0.05 --reference 256",
        meas_tool() + " centre " + table + " 'v(ck)' 'v(xdut.ck_late)' --ui 83.333p --sent " + check::scratch_dir() + "/missing.bits --data-start 0",
        stim_tool() + " prbs7 --seed 0 --count 10",
        stim_tool() + " dqs --period 166.667p --rise 90p --delay 100p",
    };
    // Expect the tool's own message, not a shell error
    std::string messages = check::scratch_dir() + "/stderr.txt";
    for (const std::string& command : commands) {
        int code = check::run(command + " 2>" + messages, &out);
        std::ifstream file(messages);
        std::string message;
        std::getline(file, message);
        if (code != 2 || !out.empty() || message.compare(0, 6, "tisdq-") != 0)
            check::fail("exit " + std::to_string(code) + " from: " + command + " (" + message + ")", __FILE__, __LINE__);
    }
}

TEST(tool_stim_prbs7_and_help) {
    std::string out;
    EXPECT(check::run(stim_tool() + " prbs7 --seed 127 --count 20 2>/dev/null", &out) == 0);
    EXPECT(out == "00000010000011000010\n");
    EXPECT(check::run(meas_tool() + " --help", &out) == 0);
    EXPECT(out.find("tisdq-meas bits FILE") != std::string::npos);
    EXPECT(check::run(stim_tool() + " --help", &out) == 0);
    EXPECT(out.find("tisdq-stim burst") != std::string::npos);
}

TEST(tool_stim_round_trip_through_ngspice) {
    // Write a deck with a 40 % strobe and its data burst
    const std::string folder = check::scratch_dir() + "/ngspice";
    check::run("mkdir -p " + folder);
    std::ofstream(folder + "/head.sp") << "stimulus round trip\n.param vdd=0.7\n";
    std::ofstream(folder + "/tail.sp") << "Rt dqs_t 0 1meg\nRc dqs_c 0 1meg\nRd dq 0 1meg\n.tran 1p 3.2n\n"
                                          ".control\nrun\nset wr_singlescale\nset wr_vecnames\n"
                                          "wrdata out.txt v(dqs_t) v(dqs_c) v(dq) v(dq_oe)\n.endc\n.end\n";
    std::string timing = " --period 166.667p --rise 15p --delay 100p --duty 40 --bursts 1";
    std::string build = "cd " + folder + " && { cat head.sp; " + stim_tool() + " dqs" + timing + "; " + stim_tool() +
                        " burst --seed 99" + timing + " --sent sent.bits; cat tail.sp; } > deck.sp 2>/dev/null";
    EXPECT(check::run(build) == 0);

    // Run ngspice
    std::string log;
    int code = check::run("cd " + folder + " && ngspice -b deck.sp > ngspice.log 2>&1 && grep -c '^Error' ngspice.log", &log);
    if (code != 1) {
        check::fail("ngspice did not run cleanly (see " + folder + "/ngspice.log)", __FILE__, __LINE__);
        return;
    }

    // Measure the duty ngspice saw
    std::string out, table = folder + "/out.txt";
    EXPECT(check::run(meas_tool() + " duty2 " + table + " dqs_t dqs_c --level 0.35 --to 3.2n 2>/dev/null", &out) == 0);
    EXPECT_NEAR(figure(out, "duty_pct"), 40.0, 0.01);
    EXPECT_NEAR(figure(out, "ck_duty_pct"), 40.0, 0.01);
    EXPECT_NEAR(figure(out, "skew_ps"), 0.0, 0.01);

    // Read the data back at the UI centres
    auto dq = meas::read_column(table, "v(dq)");
    auto sent = meas::read_bits_file(folder + "/sent.bits");
    double first = 100e-12 + 8 * 166.667e-12, ui = 166.667e-12 / 2;
    meas::Bits seen;
    for (size_t k = 0; k < sent.size(); ++k) seen.push_back(dq.at(first + (k + 0.5) * ui) > 0.35 ? 1 : 0);
    EXPECT(seen == sent);
    EXPECT(sent.size() == 16);
}

TEST(tool_stim_pwl_with_enable) {
    std::string bits = check::scratch_dir() + "/pwl.bits", enable = check::scratch_dir() + "/pwl.enable", out;
    std::ofstream(bits) << "0110\n";
    std::ofstream(enable) << "1110\n";
    std::string command = stim_tool() + " pwl --bits " + bits + " --ui 100p --rise 10p --delay 50p --low 0 --high 0.7" +
                          " --name VA --plus a --enable " + enable + " --enable-name VOE --enable-plus oe 2>/dev/null";
    EXPECT(check::run(command, &out) == 0);
    EXPECT(out == "VA a 0 PWL(\n+ 0 0 1.45e-10 0 1.55e-10 0.7 3.45e-10 0.7\n+ 3.55e-10 0\n+ )\n"
                  "VOE oe 0 PWL(\n+ 0 0.7 3.45e-10 0.7 3.55e-10 0\n+ )\n");

    std::ofstream(enable) << "11\n";
    EXPECT(check::run(command, &out) == 2);
}

TEST(tool_codes_from_tables) {
    // 60 ps a code from 100 ps on a 1,333 ps grid: en at 2,666 ps and code 11 for 3,400 ps
    std::string table = check::scratch_dir() + "/gate.table", out;
    std::ofstream(table) << "# code delay_ps delay_min_ps\n0 100 99\n16 1060 1059\n31 1960 1958\n";
    EXPECT(check::run(meas_tool() + " gate-code --table " + table + " --target 3.4n --grid 1.333n", &out) == 0);
    EXPECT(out.find("code = 11\n") != std::string::npos);
    EXPECT(out.find("enable_s = 2.666e-09") != std::string::npos);

    // Two points of duty up hold the centre by moving the rise 1.67 ps later, 7 codes at 0.25 ps
    EXPECT(check::run(meas_tool() + " centre-code --clock 1n --centre 1.02n --ui 83.333p --slope-ps 0.25"
                      " --reference 256 --duty-from 50 --duty-to 52 --period 166.667p", &out) == 0);
    EXPECT(out == "code = 343\n");
    EXPECT(check::run(meas_tool() + " centre-code --clock 1n --centre 1.02n --ui 83.333p --slope-ps 0.25"
                      " --reference 256 --duty-from 52 --duty-to 50 --period 166.667p", &out) == 0);
    EXPECT(out == "code = 329\n");

    // The slope from a second code: 16 ps over 64 codes
    EXPECT(check::run(meas_tool() + " centre-code --clock 1n --centre 1.02n --ui 83.333p --reference 256"
                      " --other-code 320 --other-clock 1.016n", &out) == 0);
    EXPECT(out == "code = 336\n");
}
