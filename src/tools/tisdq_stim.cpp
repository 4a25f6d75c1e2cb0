// tisdq-stim
#include "options.hpp"

#include "../meas/bits.hpp"
#include "../meas/error.hpp"
#include "../meas/number.hpp"
#include "../meas/prbs.hpp"
#include "../meas/stimulus.hpp"
#include "../meas/sweep.hpp"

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
    {"schedule",
     "tisdq-stim schedule --first N --last N [--step N] --period T --first-edge T --out FILE\n"
     "                    [--hold N] [--measure N] [--passage T | --passage-delay] [--estimate TABLE]\n"
     "                    [--both-edges] [--passes N] [--pass-shift T]\n"
     "  Code change times of a sweep over codes first, first + step, ... and last, --hold periods a code, with the input edge measured\n"
     "  for each code (edge --measure of its hold). A change lies midway between the\n"
     "  passages of two measured edges through the coded part, placed from the delays of a\n"
     "  tisdq-meas sweep table (--estimate, linear between its codes). The passage is\n"
     "  --passage long, or the whole delay with --passage-delay. --both-edges lets the falling\n"
     "  edge of each measured period pass before the next change. With --passes the codes are\n"
     "  stepped again, each pass measuring edges --pass-shift later in the period.\n"},
    {"codes",
     "tisdq-stim codes --schedule FILE --pin NAME --width N [--shift N] --rise T [--low V] [--high V]\n"
     "  One PWL source a bit (V<NAME><bit> on node <NAME><bit>) that steps through the\n"
     "  codes of a schedule, bit k carrying bit --shift + k of the code.\n"},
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

void run_schedule(const Options& options) {
    meas::ScheduleOptions schedule;
    schedule.first = options.integer("first");
    schedule.last = options.integer("last");
    schedule.step = options.integer("step", 1);
    schedule.period = options.number("period");
    schedule.first_edge = options.number("first-edge");
    schedule.hold = options.integer("hold", 1);
    schedule.measure = options.integer("measure", 0);
    if (options.has("passage") && options.has("passage-delay")) throw Error("give --passage or --passage-delay, not both");
    schedule.passage = options.number("passage", 0);
    schedule.passage_is_delay = options.has("passage-delay");
    schedule.both_edges = options.has("both-edges");
    schedule.passes = options.integer("passes", 1);
    schedule.pass_shift = options.number("pass-shift", 0);
    std::vector<meas::Estimate> estimates;
    if (options.has("estimate")) estimates = meas::read_estimates(options.text("estimate"));

    auto entries = meas::make_schedule(schedule, estimates);
    meas::write_schedule(options.text("out"), entries);
    std::fprintf(stderr, "tisdq-stim: %zu codes to %g ns\n", entries.size(), entries.back().edge.to * 1e9);
}

void run_codes(const Options& options) {
    auto schedule = meas::read_schedule(options.text("schedule"));
    long width = options.integer("width"), shift = options.integer("shift", 0);
    if (width < 1 || shift < 0 || width + shift > 30) throw Error("--width and --shift must pick bits 0 to 29");
    double rise = options.number("rise");
    auto levels = levels_of(options);
    std::string pin = options.text("pin");

    // One source a bit
    for (long bit = 0; bit < width; ++bit) {
        auto level_of = [&](long code) { return static_cast<int>((code >> (shift + bit)) & 1); };
        meas::Pwl pwl(level_of(schedule.front().code), rise);
        for (size_t k = 1; k < schedule.size(); ++k) pwl.set(schedule[k].change, level_of(schedule[k].code));
        meas::SourceNames names;
        names.name = "V" + pin + std::to_string(bit);
        names.plus = pin + std::to_string(bit);
        std::printf("%s", meas::source_text(names, pwl, levels).c_str());
    }
    std::fprintf(stderr, "tisdq-stim: %ld code pins over %zu codes\n", width, schedule.size());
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
        {"schedule", {"first", "last", "step", "period", "first-edge", "hold", "measure", "passage", "estimate", "out",
                      "passes", "pass-shift"}},
        {"codes", {"schedule", "pin", "width", "shift", "rise", "low", "high"}},
    };

    try {
        Options options(args, valued.at(command),
                        command == "schedule" ? std::set<std::string>{"passage-delay", "both-edges"} : std::set<std::string>{});
        if (!options.positional().empty()) throw Error("unexpected argument '" + options.positional()[0] + "'");

        if (command == "prbs7") run_prbs7(options);
        if (command == "pwl") run_pwl(options);
        if (command == "dqs") run_dqs(options);
        if (command == "burst") run_burst(options);
        if (command == "schedule") run_schedule(options);
        if (command == "codes") run_codes(options);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "tisdq-stim %s: %s\n", command.c_str(), error.what());
        return 2;
    }
    return 0;
}
