// tisdq-dutyloop
#include "options.hpp"

#include "../meas/error.hpp"
#include "../meas/lines.hpp"
#include "../meas/number.hpp"
#include "../meas/table.hpp"
#include "../meas/waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

using meas::Error;
using tools::Options;

namespace {

const int code_max = 127;

// usable dcc span, as CODE_LOW and CODE_HIGH in rtl/duty_loop.sv
const long code_low = 0;
const long code_high = 127;

const std::map<std::string, std::string> usage = {
    {"threshold",
     "tisdq-dutyloop threshold FILE --clk SIG --chop SIG --up SIG --ck SIG --ckb SIG --vdd V\n"
     "                         [--from T] [--to T]\n"
     "  Detector thresholds from a slow ramp of ck - ckb. A decision is taken at every clk\n"
     "  rise, read from up late in the same clk period, and inverted while chop is high.\n"
     "  Each chop phase's threshold is the mean ck - ckb over its flips: threshold_chop0_mv,\n"
     "  threshold_chop1_mv, duty_chop0_pct, duty_chop1_pct (as CK duty, 50 + ck - ckb over\n"
     "  2 vdd), offset_mv (half the difference), flips_chop0, flips_chop1, decisions.\n"},
    {"loop",
     "tisdq-dutyloop loop --table FILE --threshold0 PCT --threshold1 PCT [--start 64]\n"
     "                    [--decisions 128] [--trace OUT]\n"
     "  The duty step of the logic on a measured table (lines: code duty_pct ...). Two phase\n"
     "  codes start at --start, decisions alternate between them, and each decision moves\n"
     "  its phase's code up by one when the table duty there is below the phase threshold,\n"
     "  otherwise down. The final code is the mean of the two: code, code_chop0, code_chop1,\n"
     "  margin (distance from the nearer end of 0 to 127), duty_pct (table duty at the code),\n"
     "  decisions, failed. A decision that would move a phase code out of 0 to 127 leaves\n"
     "  it at its end and ends the step: failed = 1, exit code 1.\n"
     "  OUT receives one line a decision: decision, phase, code_chop0, code_chop1.\n"},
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

// threshold

struct Decision {
    double time;
    double difference;
    int phase;
    bool raise;
};

struct Flip {
    double difference;
    bool wrong_way;
};

void run_threshold(const Options& options, Figures& figures) {
    if (options.positional().size() != 1) throw Error("threshold takes one table file\n" + usage.at("threshold"));
    const std::string path = options.positional()[0];
    double vdd = options.number("vdd");
    if (!(vdd > 0)) throw Error("--vdd must be positive");
    double level = vdd / 2;
    meas::Window window;
    window.from = options.number("from", window.from);
    window.to = options.number("to", window.to);
    if (!(window.to > window.from)) throw Error("--to must be later than --from");

    auto columns = meas::read_columns(path, {options.text("clk"), options.text("chop"), options.text("up"),
                                             options.text("ck"), options.text("ckb")});
    const auto& clk = columns[0];
    const auto& chop = columns[1];
    const auto& up = columns[2];
    const auto& ck = columns[3];
    const auto& ckb = columns[4];

    // take each decision late in its clk period, before the next evaluation
    auto rises = meas::crossing_times(meas::crossings(clk, level), window, meas::Edge::rise);
    std::vector<Decision> decisions;
    for (size_t k = 0; k + 1 < rises.size(); ++k) {
        double t = rises[k];
        double read = rises[k + 1] - 0.2 * (rises[k + 1] - t);
        Decision decision;
        decision.time = t;
        decision.difference = ck.at(t) - ckb.at(t);
        decision.phase = chop.at(t) > level ? 1 : 0;
        bool up_high = up.at(read) > level;
        decision.raise = decision.phase == 0 ? up_high : !up_high;
        decisions.push_back(decision);
    }
    if (decisions.size() < 8) throw Error("only " + std::to_string(decisions.size()) + " decisions in the window");

    // flips between consecutive decisions of one phase
    // Below its threshold CK's duty is low, so a correct detector asks for a higher code there.
    std::vector<Flip> flips[2];
    const Decision* previous[2] = {nullptr, nullptr};
    for (const Decision& decision : decisions) {
        const Decision* last = previous[decision.phase];
        if (last && last->raise != decision.raise) {
            Flip flip;
            flip.difference = (last->difference + decision.difference) / 2;
            bool rising = decision.difference > last->difference;
            flip.wrong_way = rising ? decision.raise : !decision.raise;
            flips[decision.phase].push_back(flip);
        }
        previous[decision.phase] = &decision;
    }

    double threshold[2];
    for (int phase = 0; phase < 2; ++phase) {
        if (flips[phase].empty())
            throw Error("chop phase " + std::to_string(phase) + " never changes its decision; widen the ramp");
        double sum = 0;
        for (const Flip& flip : flips[phase]) {
            if (flip.wrong_way)
                throw Error("chop phase " + std::to_string(phase) + " asks for a lower code while CK's duty is low");
            sum += flip.difference;
        }
        threshold[phase] = sum / flips[phase].size();
    }

    for (int phase = 0; phase < 2; ++phase) {
        std::string name = "chop" + std::to_string(phase);
        figures.add("threshold_" + name + "_mv", threshold[phase] * 1e3);
        figures.add("duty_" + name + "_pct", 50 + 100 * threshold[phase] / (2 * vdd));
    }
    figures.add("offset_mv", (threshold[0] - threshold[1]) / 2 * 1e3);
    figures.add("flips_chop0", static_cast<double>(flips[0].size()));
    figures.add("flips_chop1", static_cast<double>(flips[1].size()));
    figures.add("decisions", static_cast<double>(decisions.size()));
    std::fprintf(stderr, "tisdq-dutyloop: %zu decisions, %zu and %zu flips\n", decisions.size(), flips[0].size(),
                 flips[1].size());
}

// loop

struct TableRow {
    double code;
    double duty;
};

std::vector<TableRow> read_table(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot read");
    std::vector<TableRow> rows;
    std::string line;
    int number = 0;
    while (meas::next_line(file, line, path)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream fields(line);
        std::string code, duty;
        if (!(fields >> code)) continue;
        if (!(fields >> duty)) throw Error(path + ":" + std::to_string(number) + ": a code without a duty");
        TableRow row;
        row.code = meas::parse_number(code, "code");
        row.duty = meas::parse_number(duty, "duty");
        if (row.code < 0 || row.code > code_max) throw Error(path + ":" + std::to_string(number) + ": code out of range");
        rows.push_back(row);
    }
    std::sort(rows.begin(), rows.end(), [](const TableRow& a, const TableRow& b) { return a.code < b.code; });
    if (rows.size() < 2) throw Error(path + ": needs at least two codes");
    for (size_t k = 1; k < rows.size(); ++k)
        if (rows[k].code == rows[k - 1].code) throw Error(path + ": code " + meas::format_figure(rows[k].code) + " twice");
    return rows;
}

// Linear between measured codes, held flat beyond the ends.
double table_duty(const std::vector<TableRow>& rows, double code) {
    if (code <= rows.front().code) return rows.front().duty;
    if (code >= rows.back().code) return rows.back().duty;
    size_t k = 1;
    while (rows[k].code < code) ++k;
    const TableRow& a = rows[k - 1];
    const TableRow& b = rows[k];
    return a.duty + (b.duty - a.duty) * (code - a.code) / (b.code - a.code);
}

bool run_loop(const Options& options, Figures& figures) {
    if (!options.positional().empty()) throw Error("unexpected argument '" + options.positional()[0] + "'");
    auto rows = read_table(options.text("table"));
    double threshold[2] = {options.number("threshold0"), options.number("threshold1")};
    long start = options.integer("start", 64);
    long count = options.integer("decisions", 128);
    if (start < code_low || start > code_high) throw Error("--start must be inside 0 to 127");
    if (count < 2) throw Error("--decisions must be at least 2");

    std::ofstream trace;
    if (options.has("trace")) {
        trace.open(options.text("trace"));
        if (!trace) throw Error(options.text("trace") + ": cannot write");
        trace << "# decision phase code_chop0 code_chop1\n";
        trace << 0 << " " << -1 << " " << start << " " << start << "\n";
    }

    // alternate the phases, one code a decision
    long codes[2] = {start, start};
    long decisions = 0;
    bool failed = false;
    while (decisions < count && !failed) {
        int phase = static_cast<int>(decisions % 2);
        bool raise = table_duty(rows, static_cast<double>(codes[phase])) < threshold[phase];
        long moved = codes[phase] + (raise ? 1 : -1);
        ++decisions;
        failed = moved < code_low || moved > code_high;
        if (!failed) codes[phase] = moved;
        if (trace.is_open()) trace << decisions << " " << phase << " " << codes[0] << " " << codes[1] << "\n";
    }

    long code = (codes[0] + codes[1] + 1) / 2;
    figures.add("code", static_cast<double>(code));
    figures.add("code_chop0", static_cast<double>(codes[0]));
    figures.add("code_chop1", static_cast<double>(codes[1]));
    figures.add("margin", failed ? 0.0 : static_cast<double>(std::min(code - code_low, code_high - code)));
    figures.add("duty_pct", table_duty(rows, static_cast<double>(code)));
    figures.add("decisions", static_cast<double>(decisions));
    figures.add("failed", failed ? 1.0 : 0.0);
    if (failed)
        std::fprintf(stderr, "tisdq-dutyloop: chop phase %ld stopped at code %ld after %ld decisions\n",
                     (decisions - 1) % 2, codes[(decisions - 1) % 2], decisions);
    else
        std::fprintf(stderr, "tisdq-dutyloop: codes %ld and %ld after %ld decisions, code %ld\n", codes[0], codes[1],
                     decisions, code);
    return !failed;
}

void print_help() {
    std::printf("usage: tisdq-dutyloop SUBCOMMAND ...\n\n");
    for (const char* command : {"threshold", "loop"}) std::printf("%s\n", usage.at(command).c_str());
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
        std::fprintf(stderr, "tisdq-dutyloop: unknown subcommand '%s' (try --help)\n", command.c_str());
        return 2;
    }
    for (const std::string& arg : args) {
        if (arg == "--help" || arg == "-h") {
            std::printf("%s\n%s", usage.at(command).c_str(), common_help);
            return 0;
        }
    }

    static const std::map<std::string, std::set<std::string>> valued = {
        {"threshold", {"clk", "chop", "up", "ck", "ckb", "vdd", "from", "to", "prefix"}},
        {"loop", {"table", "threshold0", "threshold1", "start", "decisions", "trace", "prefix"}},
    };

    bool passed = true;
    try {
        Options options(args, valued.at(command));
        Figures figures(options.text("prefix", ""));
        if (command == "threshold") run_threshold(options, figures);
        if (command == "loop") passed = run_loop(options, figures);
        figures.print();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "tisdq-dutyloop %s: %s\n", command.c_str(), error.what());
        return 2;
    }
    return passed ? 0 : 1;
}
