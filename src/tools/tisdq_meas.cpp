// tisdq-meas
#include "options.hpp"

#include "../meas/bits.hpp"
#include "../meas/codes.hpp"
#include "../meas/error.hpp"
#include "../meas/lines.hpp"
#include "../meas/eye.hpp"
#include "../meas/frame.hpp"
#include "../meas/number.hpp"
#include "../meas/power.hpp"
#include "../meas/sweep.hpp"
#include "../meas/table.hpp"
#include "../meas/timing.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <limits>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

using meas::Error;
using tools::Options;

namespace {

const std::map<std::string, std::string> usage = {
    {"duty",
     "tisdq-meas duty FILE SIG --level V [--from T] [--to T]\n"
     "  Duty of SIG over whole cycles in the window: duty_pct, duty_min_pct, duty_max_pct,\n"
     "  period_ps, cycles.\n"},
    {"duty2",
     "tisdq-meas duty2 FILE CK CKB --level V [--from T] [--to T]\n"
     "  Sampling split of a complementary pair, CK rise to the next CKB rise over the CK\n"
     "  period: duty_pct, ck_duty_pct, skew_ps (CKB crossing minus CK crossing), period_ps,\n"
     "  cycles.\n"},
    {"delay",
     "tisdq-meas delay FILE A B --level V [--level-b V] [--edge rise|fall|both]\n"
     "                 [--min-delay T] [--invert] [--from T] [--to T]\n"
     "  Delay from every A crossing in the window to the next B crossing of the same\n"
     "  direction (the opposite one with --invert) at least --min-delay later:\n"
     "  delay_ps, delay_min_ps, delay_max_ps, edges. --edge picks the A crossings.\n"},
    {"steps",
     "tisdq-meas steps FILE A B --level V --window-list FILE2 [--table OUT] [--level-b V]\n"
     "                 [--edge rise|fall|both] [--min-delay T] [--invert]\n"
     "  Mean delay of each code (FILE2 lines: code t_from t_to): range_ps (last code minus\n"
     "  first), step_max_ps, step_min_ps, nonmonotonic, codes.\n"},
    {"sweep",
     "tisdq-meas sweep FILE IN OUT --level V [--level-out V] --period T --schedule FILE2\n"
     "                 [--edge rise|fall] [--pass N] [--shift T] [--min-delay T] [--table OUT]\n"
     "  Delay of every code of a sweep in one transient (FILE2 from tisdq-stim schedule, pass\n"
     "  --pass of it, its edge windows moved --shift later),\n"
     "  from the IN edge in its window to the OUT edge it causes, followed from code to code\n"
     "  so that a delay may span periods: range_ps, step_max_ps, step_min_ps, nonmonotonic\n"
     "  (all nan when a code is lost), the same over the measured codes as kept_*, codes,\n"
     "  steps, lost, first_lost_code (-1 when none), first_delay_ps.\n"},
    {"duty-change",
     "tisdq-meas duty-change RISE_TABLE FALL_TABLE --period T\n"
     "  Spread over the codes of the falling-edge delay less the rising-edge delay, from two\n"
     "  sweep tables of the same codes: duty_change_pct (nan when a code is lost),\n"
     "  duty_shift_low_pct, duty_shift_high_pct, codes, lost.\n"},
    {"eye",
     "tisdq-meas eye FILE P N --ui T [--from T] [--to T] [--phase-steps 64] [--out OUT]\n"
     "  Eye of P-N folded on the UI grid from --from: eye_height_mv, eye_width_ui,\n"
     "  eye_phase_ui, eye_uis. OUT receives the folded traces for gnuplot.\n"},
    {"bits",
     "tisdq-meas bits FILE --clock WCLK --data Q0,Q1,Q2,Q3 --level V --sent BITSFILE\n"
     "                [--from T] [--to T] [--slip N | --search | --first-bit N [--every K]]\n"
     "                [--bursts] [--received OUT]\n"
     "  Samples the data at every falling clock crossing, in the order the data columns are\n"
     "  named, and compares received bit i with sent bit i+N: errors, bits, slip.\n"
     "  --search tries every slip. --bursts compares burst by burst, a sent burst a line\n"
     "  and a received burst wherever the clock pauses, and adds the figure bursts.\n"
     "  --first-bit (with --bursts) compares received bit i of each burst with sent bit\n"
     "  N + K i of that burst, for one sampler of K taking every K-th bit.\n"},
    {"frame",
     "tisdq-meas frame FILE P N CK --ui T --level V --sent BITSFILE --data-start T\n"
     "                 [--burst-period T] [--clock-from T] [--max-delay 2n] [--tolerance 0.3]\n"
     "                 [--uis-per-edge 2]\n"
     "  Frames the CK rises after --clock-from against the eye of P-N. Burst b of BITSFILE\n"
     "  (a line a burst) is launched at --data-start + b --burst-period. The data delay\n"
     "  comes from the correlation with the sent bits and the centre from the eye classed\n"
     "  by them. The rises inside the first burst's data are framed, and the first rise's\n"
     "  bit is counted back from them: bit (from bit 0 of the first burst), offset_ui and\n"
     "  offset_worst_ui (rise minus its bit's centre), edges, delay_ps, height_mv and\n"
     "  width_ui (every data UI classed by its sent bit), correlation, clock_ps (the first\n"
     "  rise), and the eye at the rises themselves over every burst: phase_height_mv,\n"
     "  phase_width_ui, phase_samples. A rise more than --tolerance UI from every centre,\n"
     "  or rises that disagree on the first rise's bit, are an error.\n"},
    {"centre",
     "tisdq-meas centre FILE P N --ui T --sent BITSFILE --data-start T [--burst-period T]\n"
     "                  [--max-delay 2n]\n"
     "  Eye of P-N against the sent bits, with no clock: delay_ps (launch to the eye\n"
     "  centre, less half a UI), height_mv and width_ui (every data UI classed by its\n"
     "  sent bit), correlation.\n"},
    {"gate-code",
     "tisdq-meas gate-code --table FILE --target T --grid T [--codes 32]\n"
     "  en rises on the controller grid and the gate's fine delay (FILE lines: code\n"
     "  delay_ps and any more columns, as steps --table writes them, codes 0 and the last\n"
     "  among them) adds to it. Takes the latest grid time\n"
     "  from which the fine delay reaches --target, then the nearest code: enable_s, code,\n"
     "  residual_ps.\n"},
    {"centre-code",
     "tisdq-meas centre-code --clock T --centre T --ui T --reference N\n"
     "                       (--slope-ps K | --other-code M --other-clock T2)\n"
     "                       [--codes 512] [--duty-from PCT --duty-to PCT --period T]\n"
     "  Delay code that moves a clock edge at --clock (taken at code --reference) onto the\n"
     "  nearest eye centre of the grid through --centre, K ps a code or as the edge moved\n"
     "  to T2 at code M: code. A duty step\n"
     "  from --duty-from to --duty-to that holds the strobe centre moves the rise earlier\n"
     "  by half its share of --period, and the code makes up for it.\n"},
    {"energy",
     "tisdq-meas energy FILE CURRENT[,CURRENT...] --vdd V [--from T] [--to T] [--bits N]\n"
     "  Mean power delivered by the sources whose branch currents are given (negative\n"
     "  while delivering), summed: power_mw, and with --bits, energy_pj_per_bit.\n"},
};

const char* common_help =
    "Every subcommand also takes --prefix NAME, which is put in front of each figure name.\n"
    "Figures go to standard output as `name = value`, progress to standard error. Any\n"
    "input error stops the run with exit code 2 before a figure is printed. Numbers take\n"
    "SPICE suffixes (83.33p, 1.5n).\n";

class Figures {
public:
    explicit Figures(std::string prefix) : prefix_(std::move(prefix)) {}
    void add(const std::string& name, double value) { lines_.push_back(prefix_ + name + " = " + meas::format_figure(value)); }
    void print() const {
        for (const std::string& line : lines_) std::printf("%s\n", line.c_str());
    }

private:
    std::string prefix_;
    std::vector<std::string> lines_;
};

void need_positional(const Options& options, size_t count, const std::string& command) {
    if (options.positional().size() != count)
        throw Error(command + " takes " + std::to_string(count) + " file and signal arguments\n" + usage.at(command));
}

meas::Window window_of(const Options& options) {
    meas::Window window;
    window.from = options.number("from", window.from);
    window.to = options.number("to", window.to);
    if (!(window.to > window.from)) throw Error("--to must be later than --from");
    return window;
}

meas::DelayOptions delay_options(const Options& options) {
    meas::DelayOptions delay;
    delay.level_a = options.number("level");
    delay.level_b = options.number("level-b", delay.level_a);
    delay.edges = meas::parse_edge_select(options.text("edge", "both"));
    delay.min_delay = options.number("min-delay", 0);
    delay.invert = options.has("invert");
    return delay;
}

// Warn when a cycle spans a burst gap or a lost pulse, because the duty then
// mixes in time when the signal was not toggling.
void warn_uneven_periods(const meas::Duty& duty) {
    if (duty.period_max_s > 1.25 * duty.period_min_s)
        std::fprintf(stderr, "tisdq-meas: warning: periods from %g to %g ps in the window\n", duty.period_min_s * 1e12,
                     duty.period_max_s * 1e12);
}

void run_duty(const Options& options, Figures& figures) {
    need_positional(options, 2, "duty");
    const auto& args = options.positional();
    auto wave = meas::read_column(args[0], args[1]);
    auto duty = meas::measure_duty(wave, options.number("level"), window_of(options));
    std::fprintf(stderr, "tisdq-meas: duty of %s over %ld cycles\n", wave.name.c_str(), duty.cycles);
    warn_uneven_periods(duty);

    figures.add("duty_pct", duty.duty_pct);
    figures.add("duty_min_pct", duty.duty_min_pct);
    figures.add("duty_max_pct", duty.duty_max_pct);
    figures.add("period_ps", duty.period_s * 1e12);
    figures.add("cycles", duty.cycles);
}

void run_duty2(const Options& options, Figures& figures) {
    need_positional(options, 3, "duty2");
    const auto& args = options.positional();
    auto waves = meas::read_columns(args[0], {args[1], args[2]});
    auto pair = meas::measure_pair_duty(waves[0], waves[1], options.number("level"), window_of(options));
    warn_uneven_periods(meas::measure_duty(waves[0], options.number("level"), window_of(options)));
    std::fprintf(stderr, "tisdq-meas: split of %s and %s over %ld cycles\n", waves[0].name.c_str(),
                 waves[1].name.c_str(), pair.cycles);

    figures.add("duty_pct", pair.split_pct);
    figures.add("ck_duty_pct", pair.ck_duty_pct);
    figures.add("skew_ps", pair.skew_s * 1e12);
    figures.add("skew_worst_ps", std::fabs(pair.skew_worst_s) * 1e12);
    figures.add("period_ps", pair.period_s * 1e12);
    figures.add("cycles", pair.cycles);
}

void run_delay(const Options& options, Figures& figures) {
    need_positional(options, 3, "delay");
    const auto& args = options.positional();
    auto waves = meas::read_columns(args[0], {args[1], args[2]});
    auto delay = meas::measure_delay(waves[0], waves[1], delay_options(options), window_of(options));
    std::fprintf(stderr, "tisdq-meas: delay from %s to %s over %ld edges\n", waves[0].name.c_str(),
                 waves[1].name.c_str(), delay.edges);

    figures.add("delay_ps", delay.mean_s * 1e12);
    figures.add("delay_min_ps", delay.min_s * 1e12);
    figures.add("delay_max_ps", delay.max_s * 1e12);
    figures.add("edges", delay.edges);
}

void run_steps(const Options& options, Figures& figures) {
    need_positional(options, 3, "steps");
    const auto& args = options.positional();
    auto windows = meas::read_window_list(options.text("window-list"));
    auto waves = meas::read_columns(args[0], {args[1], args[2]});
    auto steps = meas::measure_steps(waves[0], waves[1], delay_options(options), windows);
    std::fprintf(stderr, "tisdq-meas: delay of %zu codes from %s to %s\n", steps.codes.size(),
                 waves[0].name.c_str(), waves[1].name.c_str());

    // Write the table
    if (options.has("table")) {
        std::ofstream table(options.text("table"));
        if (!table) throw Error(options.text("table") + ": cannot write");
        table << "# code delay_ps delay_min_ps delay_max_ps edges\n";
        for (const auto& entry : steps.codes)
            table << meas::format_figure(entry.code) << " " << meas::format_figure(entry.delay.mean_s * 1e12) << " "
                  << meas::format_figure(entry.delay.min_s * 1e12) << " "
                  << meas::format_figure(entry.delay.max_s * 1e12) << " " << entry.delay.edges << "\n";
        if (!table) throw Error(options.text("table") + ": write failed");
    }

    figures.add("range_ps", steps.range_s * 1e12);
    figures.add("step_max_ps", steps.step_max_s * 1e12);
    figures.add("step_min_ps", steps.step_min_s * 1e12);
    figures.add("nonmonotonic", steps.nonmonotonic);
    figures.add("codes", static_cast<double>(steps.codes.size()));
}

void run_sweep(const Options& options, Figures& figures) {
    need_positional(options, 3, "sweep");
    const auto& args = options.positional();
    auto all = meas::read_schedule(options.text("schedule"));
    long pass = options.integer("pass", 0);
    double shift = options.number("shift", 0);
    std::vector<meas::ScheduleEntry> schedule;
    for (auto entry : all)
        if (entry.pass == pass) {
            entry.edge.from += shift;
            entry.edge.to += shift;
            schedule.push_back(entry);
        }
    if (schedule.empty()) throw Error(options.text("schedule") + ": no codes in pass " + std::to_string(pass));
    auto waves = meas::read_columns(args[0], {args[1], args[2]});

    meas::SweepOptions sweep_options;
    sweep_options.level_in = options.number("level");
    sweep_options.level_out = options.number("level-out", sweep_options.level_in);
    sweep_options.period = options.number("period");
    sweep_options.first_min_delay = options.number("min-delay", 0);
    std::string edge = options.text("edge", "rise");
    if (edge != "rise" && edge != "fall") throw Error("--edge must be rise or fall, not " + edge);
    sweep_options.edge = edge == "rise" ? meas::Edge::rise : meas::Edge::fall;

    auto sweep = meas::measure_sweep(waves[0], waves[1], sweep_options, schedule);
    std::fprintf(stderr, "tisdq-meas: %zu codes from %s to %s, %ld lost\n", sweep.codes.size(),
                 waves[0].name.c_str(), waves[1].name.c_str(), sweep.lost);
    for (const auto& result : sweep.codes)
        if (result.lost) std::fprintf(stderr, "tisdq-meas: code %ld lost: %s\n", result.code, result.reason.c_str());
    if (options.has("table")) meas::write_sweep_table(options.text("table"), sweep);

    // A lost code leaves the block's rows without a value
    double nan = std::numeric_limits<double>::quiet_NaN();
    bool whole = sweep.lost == 0;
    figures.add("range_ps", whole ? sweep.range * 1e12 : nan);
    figures.add("step_max_ps", whole ? sweep.step_max * 1e12 : nan);
    figures.add("step_min_ps", whole ? sweep.step_min * 1e12 : nan);
    figures.add("nonmonotonic", whole ? static_cast<double>(sweep.nonmonotonic) : nan);
    figures.add("kept_range_ps", sweep.range * 1e12);
    figures.add("kept_step_max_ps", sweep.step_max * 1e12);
    figures.add("kept_step_min_ps", sweep.step_min * 1e12);
    figures.add("kept_nonmonotonic", sweep.nonmonotonic);
    figures.add("codes", static_cast<double>(sweep.codes.size()));
    figures.add("steps", sweep.steps);
    figures.add("lost", sweep.lost);
    figures.add("first_lost_code", sweep.first_lost);
    figures.add("first_delay_ps", sweep.codes.front().delay * 1e12);
}

void run_duty_change(const Options& options, Figures& figures) {
    need_positional(options, 2, "duty-change");
    const auto& args = options.positional();
    auto change = meas::duty_change(meas::read_sweep_table(args[0]), meas::read_sweep_table(args[1]),
                                    options.number("period"));
    std::fprintf(stderr, "tisdq-meas: duty change over %ld codes, %ld lost\n", change.codes, change.lost);

    figures.add("duty_change_pct", change.change_pct);
    figures.add("duty_shift_low_pct", change.low_pct);
    figures.add("duty_shift_high_pct", change.high_pct);
    figures.add("codes", change.codes);
    figures.add("lost", change.lost);
}

void run_eye(const Options& options, Figures& figures) {
    need_positional(options, 3, "eye");
    const auto& args = options.positional();
    auto waves = meas::read_columns(args[0], {args[1], args[2]});
    auto diff = meas::difference(waves[0], waves[1]);

    meas::EyeOptions eye_options;
    eye_options.ui = options.number("ui");
    eye_options.phase_steps = options.integer("phase-steps", 64);
    eye_options.window = window_of(options);
    auto eye = meas::measure_eye(diff, eye_options);
    if (options.has("out")) meas::write_eye_traces(options.text("out"), diff, eye_options, eye);
    std::fprintf(stderr, "tisdq-meas: eye of %s over %ld UIs\n", diff.name.c_str(), eye.uis);

    figures.add("eye_height_mv", eye.height_v * 1e3);
    figures.add("eye_width_ui", eye.width_ui);
    figures.add("eye_phase_ui", eye.phase_ui);
    figures.add("eye_uis", eye.uis);
}

void run_bits(const Options& options, Figures& figures) {
    need_positional(options, 1, "bits");
    const auto& args = options.positional();
    if (options.has("slip") && options.has("search")) throw Error("give --slip or --search, not both");

    // Sample the received words
    auto data_names = tools::split_list(options.text("data"));
    std::vector<std::string> names = {options.text("clock")};
    names.insert(names.end(), data_names.begin(), data_names.end());
    auto waves = meas::read_columns(args[0], names);
    std::vector<meas::Waveform> data(waves.begin() + 1, waves.end());
    std::vector<meas::Bits> sent_bursts;
    auto sent = meas::read_bits_file(options.text("sent"), &sent_bursts);
    auto level = options.number("level");
    auto window = window_of(options);
    auto received_bursts = meas::sample_bursts(waves[0], data, level, window);
    meas::Bits received;
    for (const auto& burst : received_bursts) received.insert(received.end(), burst.begin(), burst.end());
    if (received.empty()) throw Error(waves[0].name + ": no falling crossing in the window");

    if (options.has("received")) {
        std::ofstream file(options.text("received"));
        for (const auto& burst : received_bursts) file << meas::bits_text(burst) << "\n";
        if (!file) throw Error(options.text("received") + ": cannot write");
    }

    // Keep the bits of this sampler when it is one of a bank
    if (options.has("first-bit")) {
        if (options.has("slip") || options.has("search")) throw Error("give --first-bit, --slip or --search, not two");
        if (!options.has("bursts")) throw Error("--first-bit needs --bursts");
        long slip = 0;
        sent_bursts = meas::take_every(sent_bursts, options.integer("first-bit"), options.integer("every", 1), &slip);
        auto result = meas::compare_bursts(received_bursts, sent_bursts, slip);
        if (result.bits == 0) throw Error("no received bit lines up with a sent bit");
        std::fprintf(stderr, "tisdq-meas: %zu bits in %zu bursts received, %ld compared from sent bit %ld every %ld",
                     received.size(), received_bursts.size(), result.bits, options.integer("first-bit"),
                     options.integer("every", 1));
        if (result.first_error >= 0) std::fprintf(stderr, ", first error at received bit %ld", result.first_error);
        std::fprintf(stderr, "\n");
        figures.add("errors", result.errors);
        figures.add("bits", result.bits);
        figures.add("bursts", static_cast<double>(received_bursts.size()));
        return;
    }

    // Compare with the sent stream
    meas::Comparison result;
    if (options.has("bursts"))
        result = options.has("search") ? meas::search_burst_slip(received_bursts, sent_bursts)
                                       : meas::compare_bursts(received_bursts, sent_bursts, options.integer("slip", 0));
    else
        result = options.has("search") ? meas::search_slip(received, sent)
                                       : meas::compare_bits(received, sent, options.integer("slip", 0));
    if (result.bits == 0) throw Error("no received bit lines up with a sent bit at slip " + std::to_string(result.slip));
    std::fprintf(stderr, "tisdq-meas: %zu bits in %zu bursts received, %zu sent, %ld compared at slip %ld",
                 received.size(), received_bursts.size(), sent.size(), result.bits, result.slip);
    if (result.first_error >= 0) std::fprintf(stderr, ", first error at received bit %ld", result.first_error);
    std::fprintf(stderr, "\n");

    figures.add("errors", result.errors);
    figures.add("bits", result.bits);
    figures.add("slip", result.slip);
    if (options.has("bursts")) figures.add("bursts", static_cast<double>(received_bursts.size()));
}

void run_gate_code(const Options& options, Figures& figures) {
    std::ifstream file(options.text("table"));
    if (!file) throw Error(options.text("table") + ": cannot read");
    std::vector<std::pair<long, double>> delays;
    std::string line;
    while (meas::next_line(file, line, options.text("table"))) {
        auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '#') continue;
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.size() < 2)
            throw Error(options.text("table") + ": expected 'code delay_ps ...', got '" + line + "'");
        delays.emplace_back(meas::parse_integer(fields[0], "code"), meas::parse_number(fields[1], "delay") * 1e-12);
    }
    auto result = meas::gate_code(delays, options.integer("codes", 32), options.number("target"), options.number("grid"));
    std::fprintf(stderr, "tisdq-meas: en at %g ps and code %ld open %+.1f ps from the target\n",
                 result.enable_s * 1e12, result.code, result.residual_s * 1e12);
    figures.add("enable_s", result.enable_s);
    figures.add("code", result.code);
    figures.add("residual_ps", result.residual_s * 1e12);
}

// A duty step that holds the strobe centre moves its rise by half the step's
// share of the period: a higher duty rises earlier, so it needs more delay.
double duty_move_s(const Options& options) {
    if (!options.has("duty-from") && !options.has("duty-to")) return 0;
    return (options.number("duty-to") - options.number("duty-from")) / 100 * options.number("period") / 2;
}

void run_centre_code(const Options& options, Figures& figures) {
    // Slope given, or from the clock edge at a second code
    double slope = 0;
    if (options.has("slope-ps")) {
        if (options.has("other-code") || options.has("other-clock")) throw Error("give --slope-ps or --other-code, not both");
        slope = options.number("slope-ps") * 1e-12;
    } else {
        long other = options.integer("other-code");
        if (other == options.integer("reference")) throw Error("--other-code must differ from --reference");
        slope = (options.number("other-clock") - options.number("clock")) /
                static_cast<double>(other - options.integer("reference"));
    }
    std::fprintf(stderr, "tisdq-meas: %.3f ps a code\n", slope * 1e12);
    long code = meas::centre_code(options.number("clock"), options.number("centre"), options.number("ui"),
                                  slope, options.integer("reference"),
                                  options.integer("codes", 512), duty_move_s(options));
    figures.add("code", code);
}

// UI, delay search and burst starts of the eye grid
meas::FrameOptions eye_grid_options(const Options& options, const std::vector<meas::Bits>& sent) {
    meas::FrameOptions frame_options;
    frame_options.ui = options.number("ui");
    frame_options.max_delay = options.number("max-delay", frame_options.max_delay);
    double start = options.number("data-start");
    double burst_period = options.number("burst-period", 0);
    if (sent.size() > 1 && !(burst_period > 0)) throw Error("--burst-period is needed for more than one burst");
    for (size_t b = 0; b < sent.size(); ++b) frame_options.burst_starts.push_back(start + static_cast<double>(b) * burst_period);
    return frame_options;
}

void run_centre(const Options& options, Figures& figures) {
    need_positional(options, 3, "centre");
    const auto& args = options.positional();
    auto waves = meas::read_columns(args[0], {args[1], args[2]});
    auto diff = meas::difference(waves[0], waves[1]);
    std::vector<meas::Bits> sent;
    meas::read_bits_file(options.text("sent"), &sent);

    auto frame_options = eye_grid_options(options, sent);
    auto centre = meas::measure_centre(diff, sent, frame_options);
    figures.add("delay_ps", centre.delay_s * 1e12);
    figures.add("height_mv", centre.height_v * 1e3);
    figures.add("width_ui", centre.width_ui);
    figures.add("correlation", centre.correlation);
}

void run_frame(const Options& options, Figures& figures) {
    need_positional(options, 4, "frame");
    const auto& args = options.positional();
    auto waves = meas::read_columns(args[0], {args[1], args[2], args[3]});
    auto diff = meas::difference(waves[0], waves[1]);
    std::vector<meas::Bits> sent;
    meas::read_bits_file(options.text("sent"), &sent);

    auto frame_options = eye_grid_options(options, sent);
    frame_options.tolerance_ui = options.number("tolerance", frame_options.tolerance_ui);
    frame_options.uis_per_edge = options.integer("uis-per-edge", frame_options.uis_per_edge);

    // Clock rises from the window's start
    meas::Window window;
    window.from = options.number("clock-from", waves[2].start());
    auto rises = meas::crossing_times(meas::crossings(waves[2], options.number("level")), window, meas::Edge::rise);
    if (rises.empty()) throw Error(waves[2].name + ": no rising crossing after --clock-from");
    auto frame = meas::measure_frame(diff, sent, frame_options, rises);
    std::fprintf(stderr,
                 "tisdq-meas: the %s rise at %g ps takes bit %ld; %ld rises in the data sit %+.3f UI from their "
                 "centres on average, %+.3f UI at worst\n",
                 waves[2].name.c_str(), rises.front() * 1e12, frame.bit, frame.edges, frame.offset_ui,
                 frame.offset_worst_ui);

    figures.add("bit", frame.bit);
    figures.add("offset_ui", frame.offset_ui);
    figures.add("offset_worst_ui", frame.offset_worst_ui);
    figures.add("edges", frame.edges);
    figures.add("delay_ps", frame.delay_s * 1e12);
    figures.add("height_mv", frame.height_v * 1e3);
    figures.add("width_ui", frame.width_ui);
    figures.add("correlation", frame.correlation);
    figures.add("clock_ps", rises.front() * 1e12);

    // Eye at this clock's own edges, over every burst
    auto sampled = meas::sampled_eye(diff, sent, frame_options, frame.delay_s, rises);
    std::fprintf(stderr, "tisdq-meas: at the %s rises the eye is %.1f mV and %.3f UI over %ld data bits\n",
                 waves[2].name.c_str(), sampled.height_v * 1e3, sampled.width_ui, sampled.samples);
    figures.add("phase_height_mv", sampled.height_v * 1e3);
    figures.add("phase_width_ui", sampled.width_ui);
    figures.add("phase_samples", sampled.samples);
}

void run_energy(const Options& options, Figures& figures) {
    need_positional(options, 2, "energy");
    const auto& args = options.positional();
    auto currents = meas::read_columns(args[0], tools::split_list(args[1]));
    meas::Power power;
    for (const auto& current : currents) {
        auto part = meas::measure_power(current, options.number("vdd"), window_of(options));
        std::fprintf(stderr, "tisdq-meas: %g mW from %s over %g ps\n", part.power_w * 1e3, current.name.c_str(),
                     part.span_s * 1e12);
        power.power_w += part.power_w;
        power.energy_j += part.energy_j;
    }

    figures.add("power_mw", power.power_w * 1e3);
    if (options.has("bits")) {
        long bits = options.integer("bits");
        if (bits <= 0) throw Error("--bits must be positive");
        figures.add("energy_pj_per_bit", power.energy_j * 1e12 / bits);
    }
}

void print_help() {
    std::printf("usage: tisdq-meas SUBCOMMAND ...\n\n");
    for (const char* command : {"duty", "duty2", "delay", "steps", "eye", "frame", "bits", "energy", "centre",
                                "gate-code", "centre-code"})
        std::printf("%s\n", usage.at(command).c_str());
    std::printf("%s", common_help);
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
        std::fprintf(stderr, "tisdq-meas: unknown subcommand '%s' (try --help)\n", command.c_str());
        return 2;
    }
    for (const std::string& arg : args) {
        if (arg == "--help" || arg == "-h") {
            std::printf("%s\n%s", usage.at(command).c_str(), common_help);
            return 0;
        }
    }

    static const std::map<std::string, std::set<std::string>> valued = {
        {"duty", {"level", "from", "to"}},
        {"duty2", {"level", "from", "to"}},
        {"delay", {"level", "level-b", "edge", "min-delay", "from", "to"}},
        {"steps", {"level", "level-b", "edge", "min-delay", "window-list", "table"}},
        {"sweep", {"level", "level-out", "period", "schedule", "edge", "pass", "shift", "min-delay", "table"}},
        {"duty-change", {"period"}},
        {"eye", {"ui", "from", "to", "phase-steps", "out"}},
        {"frame", {"ui", "level", "sent", "data-start", "burst-period", "clock-from", "max-delay", "tolerance",
                   "uis-per-edge"}},
        {"bits", {"clock", "data", "level", "sent", "from", "to", "slip", "received", "first-bit", "every"}},
        {"energy", {"vdd", "from", "to", "bits"}},
        {"centre", {"ui", "sent", "data-start", "burst-period", "max-delay"}},
        {"gate-code", {"table", "target", "grid", "codes"}},
        {"centre-code", {"clock", "centre", "ui", "slope-ps", "reference", "codes", "duty-from", "duty-to", "period",
                         "other-code", "other-clock"}},
    };

    try {
        std::set<std::string> names = valued.at(command);
        names.insert("prefix");
        Options options(args, names,
                        command == "bits"                             ? std::set<std::string>{"search", "bursts"}
                        : (command == "delay" || command == "steps") ? std::set<std::string>{"invert"}
                                                                      : std::set<std::string>{});
        Figures figures(options.text("prefix", ""));

        if (command == "duty") run_duty(options, figures);
        if (command == "duty2") run_duty2(options, figures);
        if (command == "delay") run_delay(options, figures);
        if (command == "steps") run_steps(options, figures);
        if (command == "sweep") run_sweep(options, figures);
        if (command == "duty-change") run_duty_change(options, figures);
        if (command == "eye") run_eye(options, figures);
        if (command == "frame") run_frame(options, figures);
        if (command == "bits") run_bits(options, figures);
        if (command == "energy") run_energy(options, figures);
        if (command == "centre") run_centre(options, figures);
        if (command == "gate-code") run_gate_code(options, figures);
        if (command == "centre-code") run_centre_code(options, figures);
        figures.print();
    } catch (const Error& error) {
        std::fprintf(stderr, "tisdq-meas %s: %s\n", command.c_str(), error.what());
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "tisdq-meas %s: %s\n", command.c_str(), error.what());
        return 2;
    }
    return 0;
}
