// tisdq-offset
#include "options.hpp"

#include "../meas/error.hpp"
#include "../meas/lines.hpp"
#include "../meas/number.hpp"
#include "../meas/offset.hpp"
#include "../meas/table.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using meas::Error;
using tools::Options;

namespace {

const char* usage =
    "tisdq-offset TABLE SPEC --trim FROM:TO --after FROM:TO --ruler CLOCK,Q,INPUT --ruler-low FROM:TO\n"
    "             --ruler-high FROM:TO --ruler-codes LOW:HIGH [--centre 32] [--lead 5p] [--settle 70p]\n"
    "             [--level V] [--table FILE] [--prefix P]\n"
    "  SPEC names one sampler a line: seed side clock q input code (columns of TABLE). Each\n"
    "  rising clock crossing is a decision: the input `lead` before it, q `settle` after it.\n"
    "  The input while the trim runs is the mean over the trim window. The offset after trim is\n"
    "  the trip point bracketed in the after window less that input, in mV at the sampler input.\n"
    "  When the after search never changes its decision, the offset is at least the input farthest\n"
    "  from it and that bound is used. The ruler sampler's trip points at two codes give the trim\n"
    "  step. The offset before trim is computed, not measured: the offset after it plus\n"
    "  (centre - code) steps. Prints offset_max_mv (largest magnitude after trim) and\n"
    "  offset_seeds, and with a ruler that brackets both trip points\n"
    "  offset_before_computed_max_mv, offset_before_computed_sigma_mv and trim_step_mv.\n";

struct Sampler {
    std::string seed, side, clock, q, input, code;
};

meas::Window window_of(const std::string& text, const std::string& what) {
    size_t colon = text.find(':');
    if (colon == std::string::npos) throw Error(what + " must be FROM:TO");
    meas::Window window{meas::parse_number(text.substr(0, colon), what), meas::parse_number(text.substr(colon + 1), what)};
    if (!(window.to > window.from)) throw Error(what + " is empty");
    return window;
}

std::vector<Sampler> read_spec(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot open " + path);
    std::vector<Sampler> samplers;
    std::string line;
    while (meas::next_line(in, line, path)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        Sampler sampler;
        std::string extra;
        if (!(fields >> sampler.seed >> sampler.side >> sampler.clock >> sampler.q >> sampler.input >> sampler.code) ||
            (fields >> extra))
            throw Error(path + ": '" + line + "' is not: seed side clock q input code");
        samplers.push_back(sampler);
    }
    if (samplers.empty()) throw Error(path + " names no sampler");
    return samplers;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.empty() || args[0] == "--help" || args[0] == "-h") {
        std::printf("%s", usage);
        return args.empty() ? 2 : 0;
    }

    try {
        Options options(args, {"trim", "after", "ruler", "ruler-low", "ruler-high", "ruler-codes", "centre", "lead",
                               "settle", "level", "table", "prefix"});
        if (options.positional().size() != 2) throw Error("give TABLE and SPEC");
        meas::Window ruler_low = window_of(options.text("ruler-low"), "--ruler-low");
        meas::Window ruler_high = window_of(options.text("ruler-high"), "--ruler-high");
        meas::Window codes = window_of(options.text("ruler-codes"), "--ruler-codes");
        double centre = options.number("centre", 32);
        auto ruler = tools::split_list(options.text("ruler"));
        if (ruler.size() != 3) throw Error("--ruler must be CLOCK,Q,INPUT");
        meas::Window trim = window_of(options.text("trim"), "--trim");
        meas::Window after = window_of(options.text("after"), "--after");
        double lead = options.number("lead", 5e-12);
        double settle = options.number("settle", 70e-12);
        std::string prefix = options.text("prefix", "");
        auto samplers = read_spec(options.positional()[1]);

        // read every column once
        std::vector<std::string> names = ruler;
        for (const auto& s : samplers)
            for (const auto& name : {s.clock, s.q, s.input, s.code})
                if (std::find(names.begin(), names.end(), name) == names.end()) names.push_back(name);
        auto columns = meas::read_columns(options.positional()[0], names);
        std::map<std::string, const meas::Waveform*> column;
        for (size_t k = 0; k < names.size(); ++k) column[names[k]] = &columns[k];

        double level = options.has("level") ? options.number("level") : 0;
        if (!options.has("level")) {
            const auto& clock = *column[samplers[0].clock];
            level = 0.5 * *std::max_element(clock.value.begin(), clock.value.end());
        }

        // trim step from the ruler sampler
        auto ruler_decisions = [&](meas::Window window) {
            return meas::decisions(*column[ruler[0]], *column[ruler[1]], *column[ruler[2]], window, level, lead, settle);
        };
        // A ruler that brackets neither trip point leaves the step unknown, and the offsets before
        // trim are then left out. The offsets after trim do not depend on it.
        auto low = meas::trip_point(ruler_decisions(ruler_low), "ruler");
        auto high = meas::trip_point(ruler_decisions(ruler_high), "ruler");
        bool ruled = low.bracketed && high.bracketed;
        double step = ruled ? (high.trip - low.trip) / (codes.to - codes.from) * 1e3 : NAN;
        if (ruled) {
            std::fprintf(stderr, "tisdq-offset: ruler trip points %.2f mV and %.2f mV, trim step %.3f mV\n",
                         low.trip * 1e3, high.trip * 1e3, step);
        } else {
            std::fprintf(stderr, "tisdq-offset: the ruler's search did not bracket its trip points, so the trim step "
                                 "and the offsets before trim are not known\n");
        }

        // trip points a sampler
        std::string rows = "# seed side code before_computed_mv after_mv\n";
        std::map<std::string, int> sides_measured;
        double worst = 0, before_worst = 0, before_sum = 0, before_square = 0;
        for (const auto& s : samplers) {
            std::string what = "seed " + s.seed + " " + s.side;
            const auto& clock = *column[s.clock];
            const auto& q = *column[s.q];
            const auto& input = *column[s.input];
            double cal = meas::mean_input(meas::decisions(clock, q, input, trim, level, lead, settle), what + " trim");
            auto last = meas::trip_point(meas::decisions(clock, q, input, after, level, lead, settle), what + " after trim");

            const auto& code_wave = *column[s.code];
            double code = code_wave.value.back();
            if (std::fabs(code - std::round(code)) > 0.05 || code < -0.05 || code > 63.05)
                throw Error(what + ": final code " + std::to_string(code) + " is not a whole code from 0 to 63");

            double offset_after = (last.trip - cal) * 1e3;
            double offset_before = offset_after + (centre - std::round(code)) * step;
            char row[160];
            std::snprintf(row, sizeof row, "%s %s %ld %.3f %.3f\n", s.seed.c_str(), s.side.c_str(), std::lround(code),
                          offset_before, offset_after);
            rows += row;
            if (last.bracketed) {
                std::fprintf(stderr, "tisdq-offset: seed %s %s: code %ld, offset %.2f mV before trim (computed), %.2f mV after (+-%.2f)\n",
                             s.seed.c_str(), s.side.c_str(), std::lround(code), offset_before, offset_after,
                             0.5 * (last.above - last.below) * 1e3);
            } else {
                std::fprintf(stderr, "tisdq-offset: seed %s %s: code %ld, offset after trim beyond the search, at least %.2f mV "
                             "in size\n", s.seed.c_str(), s.side.c_str(), std::lround(code), std::fabs(offset_after));
            }

            worst = std::fmax(worst, std::fabs(offset_after));
            if (ruled) {
                before_worst = std::fmax(before_worst, std::fabs(offset_before));
                before_sum += offset_before;
                before_square += offset_before * offset_before;
            }
            ++sides_measured[s.seed];
        }

        int seeds = 0;
        for (const auto& [seed, count] : sides_measured)
            if (count == 2) ++seeds;
        double n = samplers.size();
        double sigma = n > 1 ? std::sqrt(std::fmax(0.0, (before_square - before_sum * before_sum / n) / (n - 1))) : 0;

        if (options.has("table")) {
            std::ofstream out(options.text("table"));
            if (!out) throw Error("cannot write " + options.text("table"));
            out << rows;
        }
        std::printf("%soffset_max_mv = %s\n", prefix.c_str(), meas::format_figure(worst).c_str());
        std::printf("%soffset_seeds = %d\n", prefix.c_str(), seeds);
        if (ruled) {
            std::printf("%soffset_before_computed_max_mv = %s\n", prefix.c_str(), meas::format_figure(before_worst).c_str());
            std::printf("%soffset_before_computed_sigma_mv = %s\n", prefix.c_str(), meas::format_figure(sigma).c_str());
            std::printf("%strim_step_mv = %s\n", prefix.c_str(), meas::format_figure(step).c_str());
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "tisdq-offset: %s\n", error.what());
        return 2;
    }
    return 0;
}
