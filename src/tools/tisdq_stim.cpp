// tisdq-stim
#include "options.hpp"

#include "../meas/bits.hpp"
#include "../meas/error.hpp"
#include "../meas/number.hpp"
#include "../meas/prbs.hpp"
#include "../meas/stimulus.hpp"

#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <string>
#include <vector>

using meas::Error;
using tools::Options;

namespace {

const std::map<std::string, std::string> usage = {
    {"prbs7",
     "tisdq-stim prbs7 --seed S --count N\n"
     "  N bits of PRBS7 (x^7 + x^6 + 1) from a seed of 1 to 127, one character a bit.\n"},
    {"pwl",
     "tisdq-stim pwl --bits FILE --ui T --rise T --delay T [--low V] [--high V]\n"
     "               [--name VNAME] [--plus NODE] [--minus NODE]\n"
     "               [--enable FILE --enable-name VNAME --enable-plus NODE [--enable-minus NODE]]\n"
     "  A PWL voltage source carrying the bits, bit i from delay + i*ui, edges centred on\n"
     "  the bit boundaries. --enable adds a second source from a file of 0/1 per UI.\n"},
    {"dqs",
     "tisdq-stim dqs --period T --rise T --delay T [--duty PCT] [--static N] [--toggle N]\n"
     "               [--data N] [--post N] [--tail N] [--bursts N] [--gap T] [--low V] [--high V]\n"
     "               [--true-name V --true-plus NODE --true-minus NODE]\n"
     "               [--complement-name V --complement-plus NODE --complement-minus NODE]\n"
     "               [--enable-name V --enable-plus NODE --enable-minus NODE]\n"
     "  Strobe bursts: static preamble (true low), toggling preamble, data and postamble\n"
     "  periods whose true high time is --duty, a static low tail, then the enable falls.\n"
     "  Counts default to 4, 4, 8, 4 and 2 periods, duty to 50 %.\n"},
    {"burst",
     "tisdq-stim burst --seed S[,S...] --period T --rise T --delay T [same timing as dqs]\n"
     "                 [--idle 0|1] [--name V --plus NODE --minus NODE]\n"
     "                 [--enable-name V --enable-plus NODE --enable-minus NODE] [--sent FILE]\n"
     "                 [--skip N] [--figures FILE]\n"
     "  DQ bursts matching dqs: PRBS7 data bit 0 starts on the first data period's rising\n"
     "  strobe edge, two bits a period. The line rests at --idle outside the data. --sent\n"
     "  receives the data bits, one line a burst. One seed runs on across the bursts after\n"
     "  --skip bits are dropped; a list restarts each burst. --figures receives prbs_skip,\n"
     "  prbs_positions (of the 127) and prbs_least_sends.\n"},
};

const char* common_help =
    "Sources go to standard output as ngspice lines with + continuations. Levels are\n"
    "numbers or {parameter expressions}. --low defaults to 0 and --high to {vdd}. Any error\n"
    "stops the run with exit code 2. Numbers take SPICE suffixes (83.33p, 1.5n).\n";

const std::set<std::string> timing_options = {"period", "rise", "delay", "duty", "static", "toggle", "data",
                                              "post", "tail", "bursts", "gap", "low", "high"};

meas::Levels levels_of(const Options& options) {
    meas::Levels levels;
    levels.low = meas::level_token(options.text("low", "0"), "--low");
    levels.high = meas::level_token(options.text("high", "{vdd}"), "--high");
    return levels;
}

meas::SourceNames names_of(const Options& options, const std::string& stem, const std::string& name,
                           const std::string& plus) {
    meas::SourceNames names;
    names.name = options.text(stem + "name", name);
    names.plus = options.text(stem + "plus", plus);
    names.minus = options.text(stem + "minus", "0");
    return names;
}

meas::BurstTiming timing_of(const Options& options) {
    meas::BurstTiming timing;
    timing.period = options.number("period");
    timing.rise = options.number("rise");
    timing.delay = options.number("delay");
    timing.duty_pct = options.number("duty", timing.duty_pct);
    timing.static_periods = options.integer("static", timing.static_periods);
    timing.toggle_periods = options.integer("toggle", timing.toggle_periods);
    timing.data_periods = options.integer("data", timing.data_periods);
    timing.post_periods = options.integer("post", timing.post_periods);
    timing.tail_periods = options.integer("tail", timing.tail_periods);
    timing.bursts = options.integer("bursts", timing.bursts);
    timing.gap = options.number("gap", timing.gap);
    meas::check_timing(timing);
    return timing;
}

unsigned seed_of(const std::string& text) {
    long seed = meas::parse_integer(text, "--seed");
    if (seed < 1 || seed > 127) throw Error("--seed must be 1 to 127, not " + text);
    return static_cast<unsigned>(seed);
}

void run_prbs7(const Options& options) {
    long count = options.integer("count");
    if (count < 1) throw Error("--count must be positive");
    meas::Prbs7 generator(seed_of(options.text("seed")));
    std::printf("%s\n", meas::bits_text(generator.take(count)).c_str());
    std::fprintf(stderr, "tisdq-stim: %ld PRBS7 bits\n", count);
}

void run_pwl(const Options& options) {
    auto bits = meas::read_bits_file(options.text("bits"));
    double ui = options.number("ui"), rise = options.number("rise"), delay = options.number("delay");
    auto levels = levels_of(options);
    std::string text = meas::source_text(names_of(options, "", "VDATA", "data"),
                                         meas::bits_pwl(bits, ui, rise, delay), levels);

    if (options.has("enable")) {
        auto enable = meas::read_bits_file(options.text("enable"));
        if (enable.size() != bits.size())
            throw Error("--enable holds " + std::to_string(enable.size()) + " UIs for " +
                        std::to_string(bits.size()) + " bits");
        text += meas::source_text(names_of(options, "enable-", "VENABLE", "enable"),
                                  meas::bits_pwl(enable, ui, rise, delay), levels);
    }
    std::printf("%s", text.c_str());
    std::fprintf(stderr, "tisdq-stim: %zu bits\n", bits.size());
}

void run_dqs(const Options& options) {
    auto timing = timing_of(options);
    auto levels = levels_of(options);
    auto strobe = meas::strobe_pwl(timing);
    std::string text = meas::source_text(names_of(options, "true-", "VDQST", "dqs_t"), strobe.true_line, levels) +
                       meas::source_text(names_of(options, "complement-", "VDQSC", "dqs_c"), strobe.complement, levels) +
                       meas::source_text(names_of(options, "enable-", "VDQSOE", "dqs_oe"), strobe.enable, levels);
    std::printf("%s", text.c_str());
    std::fprintf(stderr, "tisdq-stim: %ld strobe bursts of %g ps\n", timing.bursts, timing.length() * 1e12);
}

void run_burst(const Options& options) {
    auto timing = timing_of(options);
    auto levels = levels_of(options);
    std::vector<unsigned> seeds;
    for (const std::string& seed : tools::split_list(options.text("seed"))) seeds.push_back(seed_of(seed));
    long idle = options.integer("idle", 0);
    if (idle != 0 && idle != 1) throw Error("--idle must be 0 or 1");

    long skip = options.integer("skip", 0);
    auto burst = meas::burst_pwl(timing, seeds, static_cast<int>(idle), skip);
    std::string text = meas::source_text(names_of(options, "", "VDQ", "dq"), burst.data, levels) +
                       meas::source_text(names_of(options, "enable-", "VDQOE", "dq_oe"), burst.enable, levels);

    if (options.has("sent")) {
        std::ofstream file(options.text("sent"));
        for (const auto& bits : burst.sent) file << meas::bits_text(bits) << "\n";
        if (!file) throw Error(options.text("sent") + ": cannot write");
    }
    std::printf("%s", text.c_str());
    std::fprintf(stderr, "tisdq-stim: %ld data bursts of %ld bits\n", timing.bursts, 2 * timing.data_periods);

    // Positions of the PRBS7 period covered, when one seed runs on
    if (options.has("figures")) {
        if (seeds.size() > 1) throw Error("--figures needs one seed running on across the bursts");
        auto coverage = meas::prbs7_coverage(seeds[0], skip, timing.bursts * 2 * timing.data_periods);
        std::ofstream file(options.text("figures"));
        file << "prbs_skip = " << skip << "\nprbs_positions = " << coverage.positions
             << "\nprbs_least_sends = " << coverage.least_sends << "\n";
        if (!file) throw Error(options.text("figures") + ": cannot write");
        std::fprintf(stderr, "tisdq-stim: %ld of the 127 PRBS7 positions sent, each at least %ld times\n",
                     coverage.positions, coverage.least_sends);
    }
}

void print_help() {
    std::printf("usage: tisdq-stim MODE ...\n\n");
    for (const char* command : {"prbs7", "pwl", "dqs", "burst"}) std::printf("%s\n", usage.at(command).c_str());
    std::printf("%s", common_help);
}

std::set<std::string> with_names(std::set<std::string> names, const std::vector<std::string>& stems) {
    for (const std::string& stem : stems)
        for (const char* part : {"name", "plus", "minus"}) names.insert(stem + part);
    return names;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.empty() || args[0] == "--help" || args[0] == "-h") {
        print_help();
        return args.empty() ? 2 : 0;
    }

    const std::string command = args[0];
    args.erase(args.begin());
    if (!usage.count(command)) {
        std::fprintf(stderr, "tisdq-stim: unknown mode '%s' (try --help)\n", command.c_str());
        return 2;
    }
    for (const std::string& arg : args) {
        if (arg == "--help" || arg == "-h") {
            std::printf("%s\n%s", usage.at(command).c_str(), common_help);
            return 0;
        }
    }

    std::set<std::string> burst_options = with_names(timing_options, {"", "enable-"});
    burst_options.insert({"seed", "idle", "sent", "skip", "figures"});
    const std::map<std::string, std::set<std::string>> valued = {
        {"prbs7", {"seed", "count"}},
        {"pwl", with_names({"bits", "ui", "rise", "delay", "low", "high", "enable"}, {"", "enable-"})},
        {"dqs", with_names(timing_options, {"true-", "complement-", "enable-"})},
        {"burst", burst_options},
    };

    try {
        Options options(args, valued.at(command));
        if (!options.positional().empty()) throw Error("unexpected argument '" + options.positional()[0] + "'");

        if (command == "prbs7") run_prbs7(options);
        if (command == "pwl") run_pwl(options);
        if (command == "dqs") run_dqs(options);
        if (command == "burst") run_burst(options);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "tisdq-stim %s: %s\n", command.c_str(), error.what());
        return 2;
    }
    return 0;
}
