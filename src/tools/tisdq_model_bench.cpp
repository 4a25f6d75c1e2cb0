// Model bench
#include "meas/bits.hpp"
#include "meas/error.hpp"
#include "meas/lines.hpp"
#include "meas/frame.hpp"
#include "meas/number.hpp"
#include "meas/prbs.hpp"
#include "meas/replay.hpp"
#include "meas/table.hpp"
#include "meas/timing.hpp"
#include "model/harness.hpp"
#include "model/link.hpp"
#include "model/parameters.hpp"
#include "model/slice.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <ctime>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace {

using model::lanes;

// register addresses and status fields, as in tisdq_pkg
enum Register : int { control = 0x00, status = 0x01, gate = 0x02, slip = 0x20, errors = 0x28, words = 0x30 };
const char* step_names[] = {"idle", "gating", "framing", "offset", "duty", "centring", "deskew", "duty_last", "done"};

const long training_cycles = 60000;
const int lane_of_the_lane_bench = 3;
// injected skews at 20 ps, scaled down in turn when training fails, so that the largest that
// trains out is found
const std::array<double, lanes> skew_pattern_ps = {-20, 13, -7, 0, 20, -15, 9, -11};
const double skew_magnitudes_ps[] = {20, 15, 10, 5};

// BER estimate at a Q of 1e-12
const double q_1e12 = 7.034;

// Seeds of the reads the eyes are taken from. No line of these reads carries a seed that a line
// of a centring or deskew read carried, and each lane takes 4 x 256 bits from them.
const std::vector<int> eye_seeds = {0x01, 0x03, 0x05, 0x0f};
const long residual_bits_min = 1000;

// seeds of the centring and deskew steps, DESKEW_SEED_A and DESKEW_SEED_B of the sequencer
const std::vector<int> deskew_seeds = {0x37, 0x68};

void progress(const char* format, ...) {
    std::fprintf(stderr, "%6.1f s  ", static_cast<double>(std::clock()) / CLOCKS_PER_SEC);
    va_list args;
    va_start(args, format);
    std::vfprintf(stderr, format, args);
    va_end(args);
    std::fputc('\n', stderr);
}

// key = value file of the bench's block runs
class Settings {
public:
    explicit Settings(const std::string& path) {
        std::ifstream file(path);
        if (!file) throw meas::Error(path + ": cannot read");
        std::string line;
        int number = 0;
        while (meas::next_line(file, line, path)) {
            ++number;
            auto hash = line.find('#');
            if (hash != std::string::npos) line.erase(hash);
            std::istringstream fields(line);
            std::string key, equals, value, more;
            if (!(fields >> key)) continue;
            if (!(fields >> equals) || equals != "=") throw meas::Error(path + ":" + std::to_string(number) + ": no ' = '");
            std::getline(fields, value);
            value.erase(0, value.find_first_not_of(" \t"));
            value.erase(value.find_last_not_of(" \t\r") + 1);
            if (value.empty()) throw meas::Error(path + ":" + std::to_string(number) + ": empty value");
            values_[key] = value;
        }
    }
    std::string text(const std::string& key) const {
        auto found = values_.find(key);
        if (found == values_.end()) throw meas::Error("the bench settings give no " + key);
        return found->second;
    }
    double number(const std::string& key) const { return meas::parse_number(text(key), key); }
    std::vector<double> list(const std::string& key) const {
        std::istringstream fields(text(key));
        std::vector<double> out;
        std::string field;
        while (fields >> field) out.push_back(meas::parse_number(field, key));
        return out;
    }

private:
    std::map<std::string, std::string> values_;
};

struct Mode {
    std::string name;
    model::Channel channel;
    model::Receiver receiver;
    double vref_v = 0;
};

model::Channel read_channel(const Settings& settings, const std::string& mode) {
    model::ChannelEvents events;
    events.own_rise = settings.number("own_rise_ps");
    events.own_fall = settings.number("own_fall_ps");
    events.neighbour_rise = settings.number("neighbour_rise_ps");
    events.neighbour_fall = settings.number("neighbour_fall_ps");
    events.neighbour_window = settings.number("neighbour_window_ps");
    auto victim = meas::read_column(settings.text(mode + "_channel"), "v(fv)");
    return model::extract_channel(victim, events, 1.0);
}

Mode read_mode(const Settings& settings, const std::string& mode) {
    Mode result;
    result.name = mode;
    result.channel = read_channel(settings, mode);
    result.vref_v = settings.number(mode + "_vref_v");

    model::ReceiverEvents events;
    events.ramp_start = settings.number("ramp_start_ps");
    events.ramp_top = settings.number("ramp_top_ps");
    events.ramp_end = settings.number("ramp_end_ps");
    events.step_time = settings.number("step_time_ps");
    events.step_window = settings.number("step_window_ps");
    events.clock_period = settings.number("clock_period_ps");
    auto columns = meas::read_columns(settings.text(mode + "_receiver"), {"v(pin)", "v(vref)", "v(outp)", "v(outn)"});
    auto input = meas::difference(columns[0], columns[1]);
    auto output = meas::difference(columns[2], columns[3]);
    result.receiver = model::extract_receiver(input, output, events, 41, 1.0);

    const auto& c = result.channel;
    const auto& r = result.receiver;
    progress("%s channel: %.1f to %.1f mV at the far pad, pad delay %.1f ps, neighbour peaks %+.1f and %+.1f mV",
             mode.c_str(), c.low_v * 1e3, c.high_v * 1e3, c.pad_delay_ps,
             *std::max_element(c.neighbour_rise.value.begin(), c.neighbour_rise.value.end(),
                               [](double a, double b) { return std::fabs(a) < std::fabs(b); }) * 1e3,
             *std::max_element(c.neighbour_fall.value.begin(), c.neighbour_fall.value.end(),
                               [](double a, double b) { return std::fabs(a) < std::fabs(b); }) * 1e3);
    double half = (c.high_v - c.low_v) / 2 * 1e3;
    double gain = (r.transfer(half * 0.25) - r.transfer(-half * 0.25)) / (half * 0.5);
    double rise_time = 0;
    for (size_t k = 0; k < r.step.value.size(); ++k) {
        if (r.step.value[k] >= 0.5) {
            rise_time = static_cast<double>(k) * r.step.step_ps;
            break;
        }
    }
    progress("%s receiver: %.1f to %.1f mV out for %.1f to %.1f mV in, small-signal gain %.2f, %.1f mV at the "
             "DC levels, step to half in %.1f ps, %.1f mV at zero input",
             mode.c_str(), r.output_mv.front(), r.output_mv.back(), r.input_mv.front(), r.input_mv.back(), gain,
             r.transfer(half) - r.transfer(-half), rise_time, r.transfer(0));
    return result;
}

// dsk delay of the rising and falling edge at each code, in the second period of its hold
void read_dsk(const Settings& settings, model::Parameters& p) {
    auto waves = meas::read_columns(settings.text("dsk_table"), {"v(sin)", "v(kout)"});
    double lead = settings.number("dsk_lead_ps");
    double period = settings.number("clock_period_ps");
    double hold = settings.number("dsk_hold_periods");
    if (hold < 3) throw meas::Error("dsk codes must be held three periods at least, so that no measured edge meets a code change");
    auto codes = settings.list("dsk_codes");
    meas::DelayOptions options;
    options.level_a = options.level_b = p.vdd / 2;
    p.dsk_rise_table.clear();
    p.dsk_fall_table.clear();
    for (size_t k = 0; k < codes.size(); ++k) {
        double from = (lead + (hold * k + 1) * period - period / 4) * 1e-12;
        meas::Window window{from, from + period * 1e-12};
        options.edges = meas::EdgeSelect::rise;
        auto rise = meas::measure_delay(waves[0], waves[1], options, window);
        options.edges = meas::EdgeSelect::fall;
        auto fall = meas::measure_delay(waves[0], waves[1], options, window);
        if (rise.edges != 1 || fall.edges != 1) throw meas::Error("a dsk code window holds no single rise and fall");
        p.dsk_rise_table.push_back({codes[k], rise.mean_s * 1e12});
        p.dsk_fall_table.push_back({codes[k], fall.mean_s * 1e12});
    }
    std::string line;
    for (size_t k = 0; k < codes.size(); ++k) {
        char entry[64];
        std::snprintf(entry, sizeof entry, " %g:%.2f/%.2f", codes[k], p.dsk_rise_table[k].second, p.dsk_fall_table[k].second);
        line += entry;
    }
    progress("dsk delay, code:rise/fall ps%s", line.c_str());
}

struct Training {
    bool trained = false;
    double time_us = 0;
    double residual_ps = 0;
    model::Codes codes;
    int gate_register = 0;
};

// step and codes of one training trace line
std::string trace_codes(int step, const model::Codes& codes) {
    std::ostringstream line;
    line << step << ' ' << codes.gate_fine << ' ' << codes.dcc << ' ' << codes.dly;
    for (int lane = 0; lane < lanes; ++lane) line << ' ' << codes.dsk[lane];
    line << ' ' << codes.trim_even[0] << ' ' << codes.trim_odd[0] << '\n';
    return line.str();
}

Training train(model::Harness& harness, std::ostream* trace = nullptr) {
    Training result;
    long start = harness.cycle();
    harness.write(control, 1);
    harness.top().reg_address = status;
    int state = 0;
    std::string last_line;
    if (trace) *trace << "# time_us step gate_fine dcc dly dsk0..dsk7 trim_even0 trim_odd0\n";
    while (harness.cycle() < training_cycles) {
        harness.step();
        state = harness.top().reg_read_data;
        // trace a line whenever the step or a code changes
        if (trace) {
            std::string line = trace_codes((state >> 4) & 0xf, harness.codes_now());
            if (line != last_line)
                *trace << (harness.cycle() - start) * harness.slice().parameters().controller_period_ps * 1e-6 << ' ' << line;
            last_line = line;
        }
        if (state & 0x6) break;
    }
    result.trained = (state & 0x2) && !(state & 0x4);
    result.time_us = (harness.cycle() - start) * harness.slice().parameters().controller_period_ps * 1e-6;
    progress("  %s after %.2f us%s%s (reason %d)", result.trained ? "trained" : "failed", result.time_us,
             result.trained ? "" : " in ", result.trained ? "" : step_names[((state >> 8) & 0xf) & 7], (state >> 12) & 7);
    if (!result.trained) return result;

    result.codes = harness.codes_now();
    result.gate_register = harness.read(gate);
    const model::Parameters& p = harness.slice().parameters();
    double low = 1e9, high = -1e9;
    for (int lane = 0; lane < lanes; ++lane) {
        int code = result.codes.dsk[lane];
        double delay = (p.dsk_delay_ps(code, true) + p.dsk_delay_ps(code, false)) / 2;
        double residual = delay - p.skew_ps[lane];
        progress("  lane %d: skew %+.1f ps, dsk %d (%.2f ps), residual %+.2f ps, trims %d and %d", lane, p.skew_ps[lane],
                 code, delay, residual, result.codes.trim_even[lane], result.codes.trim_odd[lane]);
        low = std::min(low, residual);
        high = std::max(high, residual);
    }
    result.residual_ps = high - low;
    progress("  dcc %d, dly %d, gate fine %d, residual skew %.2f ps", result.codes.dcc, result.codes.dly,
             result.codes.gate_fine, result.residual_ps);
    return result;
}

struct Eyes {
    double width_ui = 1e9;
    double ber_width_ui = 1e9;
    double height_mv = 1e9;
    long samples = 0;
    double residual_ps = 0;  // spread across the lanes of the sampling point's offset from its eye centre
    long lane_bits = 0;      // fewest bits a lane, both samplers together
    double noise_rms_v = 0, jitter_rms_s = 0;
    std::vector<meas::BathtubPoint> bathtub;  // of the sampler with the narrowest eye at 1e-12
    int bathtub_lane = -1, bathtub_side = -1;
};

// Shift of both samplers' edges together over which every sample stays on its sent bit's side of
// its sampler's threshold, the earliest and the latest, in UI; the lane's offset from the centre
// of that span is minus their mean.
double centre_offset_ui(const meas::Waveform& diff, const std::vector<meas::Bits>& sent,
                        const meas::FrameOptions& options, double delay, const std::vector<double> (&edges)[2],
                        const double (&thresholds)[2]) {
    auto open = [&](double shift) {
        for (int side = 0; side < 2; ++side) {
            std::vector<double> moved;
            for (double t : edges[side]) moved.push_back(t + shift * options.ui);
            auto eye = meas::sampled_eye_at_rate(diff, sent, options, delay, moved, thresholds[side], 0, 0, 1);
            if (!(eye.height_v > 0)) return false;
        }
        return true;
    };
    if (!open(0)) throw meas::Error("a lane's eye is closed at its samplers' edges");

    // bisect each side to 1/1024 UI, from a closed point found a sixteenth of a UI at a time
    auto edge = [&](double direction) {
        double inside = 0, outside = direction / 16;
        while (std::fabs(outside) < 1 && open(outside)) inside = outside, outside += direction / 16;
        while (std::fabs(outside - inside) > 1.0 / 1024) {
            double middle = (inside + outside) / 2;
            (open(middle) ? inside : outside) = middle;
        }
        return inside;
    };
    return -(edge(-1) + edge(1)) / 2;
}

// Reads of eight BL32 bursts, one a seed, recorded: the eye each sampler sees, plain and at an
// estimated 1e-12
// With fresh set, a seed whose lines share a seed with a PRBS read of eight bursts or fewer sent
// before is refused, so that the eyes come from data that training never compared. The offset and
// duty steps' reads of hundreds of bursts are left out, because no step compares their bits. Each
// read starts from an idle line.
Eyes measure_eyes(model::Harness& harness, const std::vector<int>& seeds, bool fresh, bool with_bathtub = false) {
    model::Slice& slice = harness.slice();
    const model::Parameters& p = slice.parameters();

    // check the seeds against the reads so far
    if (fresh) {
        std::set<unsigned> used;
        long compared = 0;
        for (const model::Read& read : slice.reads()) {
            if (read.pattern != model::Pattern::prbs || read.bursts > 8) continue;
            ++compared;
            for (int line = -1; line <= lanes; ++line) used.insert(meas::line_seed(read.seed, line));
        }
        for (int seed : seeds)
            for (int line = -1; line <= lanes; ++line)
                if (used.count(meas::line_seed(seed, line)))
                    throw meas::Error("eye seed " + std::to_string(seed) + " gives line " + std::to_string(line) +
                                      " a seed that an earlier read used");
        progress("  eye seeds share no line seed with the %ld PRBS reads compared before them", compared);
    }

    slice.set_history(600000);
    for (int lane = 0; lane < lanes; ++lane)
        for (int side = 0; side < 2; ++side) slice.sampling_edges(lane, side).clear();
    size_t first = slice.reads().size();
    slice.record(true);
    for (int seed : seeds) harness.host_read(8, true, seed, 0);
    harness.drain();
    slice.record(false);
    const size_t count = seeds.size();
    if (slice.reads().size() != first + count) throw meas::Error("the recorded reads were not sent");

    // jitter of the data against the strobe, and the sampler's noise
    const double noise_rms_v = p.sampler_noise_rms_mv * 1e-3;
    const double jitter_rms_s = std::hypot(p.data_jitter_rms_ps, p.strobe_jitter_rms_ps) * 1e-12;

    Eyes eyes;
    eyes.noise_rms_v = noise_rms_v;
    eyes.jitter_rms_s = jitter_rms_s;
    eyes.lane_bits = -1;
    double low = 1e9, high = -1e9;
    for (int lane = 0; lane < lanes; ++lane) {
        std::vector<meas::Bits> sent;
        meas::FrameOptions options;
        options.ui = p.ui_ps() * 1e-12;
        for (size_t k = first; k < first + count; ++k) {
            const model::Read& read = slice.reads()[k];
            sent.push_back(model::read_bits(read.pattern, read.seed, 2 * read.data_periods(), lane));
            options.burst_starts.push_back((read.start + 8 * p.period_ps + p.skew_ps[lane]) * 1e-12);
        }
        meas::Waveform diff;
        const double step = p.ui_ps() / 32;
        double from = options.burst_starts.front() * 1e12 - 1000;
        double to = options.burst_starts.back() * 1e12 + sent.back().size() * p.ui_ps() + 1500;
        for (double t = from; t < to; t += step) {
            diff.time.push_back(t * 1e-12);
            diff.value.push_back(slice.input_mv(lane, t) * 1e-3);
        }
        auto centre = meas::measure_centre(diff, sent, options);
        std::vector<double> both[2];
        long lane_samples = 0;
        for (int side = 0; side < 2; ++side) {
            std::vector<double>& edges = both[side];
            for (double t : slice.sampling_edges(lane, side)) edges.push_back((t + p.aperture_ps) * 1e-12);
            auto eye = meas::sampled_eye(diff, sent, options, centre.delay_s, edges);
            auto ber = meas::sampled_eye_at_rate(diff, sent, options, centre.delay_s, edges, 0, noise_rms_v,
                                                 jitter_rms_s, q_1e12);
            progress("  lane %d %s: %.1f mV, %.3f UI at the sampler's edges (%ld bits), %.3f UI at 1e-12", lane,
                     side ? "odd" : "even", eye.height_v * 1e3, eye.width_ui, eye.samples, ber.width_ui);
            if (with_bathtub && ber.width_ui < eyes.ber_width_ui) {
                eyes.bathtub = meas::bathtub(diff, sent, options, centre.delay_s, edges, 0, noise_rms_v, jitter_rms_s,
                                             -0.5, 0.5, 101);
                eyes.bathtub_lane = lane;
                eyes.bathtub_side = side;
            }
            eyes.width_ui = std::min(eyes.width_ui, eye.width_ui);
            eyes.height_mv = std::min(eyes.height_mv, eye.height_v * 1e3);
            eyes.ber_width_ui = std::min(eyes.ber_width_ui, ber.width_ui);
            eyes.samples += eye.samples;
            lane_samples += eye.samples;
        }
        if (eyes.lane_bits < 0 || lane_samples < eyes.lane_bits) eyes.lane_bits = lane_samples;
        // thresholds after trim, at the sampler input
        model::Codes codes = harness.codes_now();
        double thresholds[2] = {
            -(p.offset_even_mv[lane] - (codes.trim_even[lane] - 32) * p.trim_step_mv) * 1e-3,
            -(p.offset_odd_mv[lane] - (codes.trim_odd[lane] - 32) * p.trim_step_mv) * 1e-3};
        double offset = centre_offset_ui(diff, sent, options, centre.delay_s, both, thresholds) * p.ui_ps();
        progress("  lane %d: sampling point %+.2f ps from the centre of both samplers' eyes over %ld bits", lane,
                 offset, lane_samples);
        low = std::min(low, offset);
        high = std::max(high, offset);
    }
    eyes.residual_ps = high - low;
    slice.set_history(20000);
    return eyes;
}

// controller reads compared bit by bit with the bits the DRAM sent
struct Count {
    long bits = 0;
    long errors = 0;
    long logic_errors = 0;
};

Count count_errors(model::Harness& harness, int reads, int bursts) {
    harness.write(control, 2);
    size_t first_read = harness.slice().reads().size();
    harness.received().clear();
    int seed = 5;
    for (int k = 0; k < reads; ++k) {
        harness.host_read(bursts, true, seed, 0);
        seed = seed % 120 + 7;
    }
    harness.drain();

    Count count;
    const auto& reads_sent = harness.slice().reads();
    long word_index = 0, expected = 0;
    for (size_t k = first_read; k < reads_sent.size(); ++k) {
        const model::Read& read = reads_sent[k];
        int bits = 2 * read.data_periods();
        expected += bits / 16;
        for (int word = 0; word < bits / 16; ++word, ++word_index) {
            if (word_index >= static_cast<long>(harness.received().size())) break;
            for (int lane = 0; lane < lanes; ++lane) {
                auto sent = model::read_bits(read.pattern, read.seed, bits, lane);
                unsigned got = harness.received()[word_index][lane];
                for (int j = 0; j < 16; ++j) count.errors += ((got >> j) & 1) != static_cast<unsigned>(sent[16 * word + j]);
                count.bits += 16;
            }
        }
    }

    // a missing word counts every one of its bits as an error
    long missing = expected - static_cast<long>(harness.received().size());
    if (missing > 0) count.errors += missing * 16 * lanes;
    for (int lane = 0; lane < lanes; ++lane) count.logic_errors += harness.read(errors + lane);
    progress("  %d reads of %d BL32 bursts: %ld bits compared, %ld errors, %ld words missing (logic checker %ld errors in %d words)",
             reads, bursts, count.bits, count.errors, std::max(0L, missing), count.logic_errors, harness.read(words));
    return count;
}

int run(const std::string& settings_path, const std::string& parameters_path, const std::string& codes_path) {
    Settings settings(settings_path);
    model::Parameters nominal = model::read_parameters(parameters_path);
    nominal.vdd = settings.number("vdd");
    read_dsk(settings, nominal);

    // timing origin: the CK rise mid-UI of DQ at the codes the logic starts from (dly 256, dsk 32)
    // No strobe-to-sampler run is made yet, so the origin is placed where gating can work with
    // skews of 20 ps both ways, and the dly code found is relative to that placement.
    nominal.strobe_delay_ps = nominal.dq_delay_ps + nominal.ui_ps() / 2 -
                              (nominal.dly_delay_ps(256, true) + nominal.dly_delay_ps(256, false)) / 2 -
                              (nominal.dsk_delay_ps(32, true) + nominal.dsk_delay_ps(32, false)) / 2;
    progress("timing origin: CK at dly 0 and dsk 0 lands %.1f ps after the strobe at rxdqs", nominal.strobe_delay_ps);
    Mode long_mode = read_mode(settings, "long");
    Mode short_mode = read_mode(settings, "short");

    // long channel without skew: the codes for the lane bench and the BER estimate
    // A training that fails leaves its figures out, so that their rows fail, and the bench goes on.
    progress("long channel, termination on, no injected skew");
    model::Harness long_run(nominal);
    long_run.slice().attach_link(long_mode.channel, long_mode.receiver, long_mode.vref_v);
    const std::string folder = codes_path.substr(0, codes_path.find_last_of('/') + 1);
    std::ofstream trace(folder + "training.trace");
    Training long_training = train(long_run, &trace);
    if (!trace) throw meas::Error(folder + "training.trace: write failed");
    double train_time = long_training.time_us;
    std::ostringstream figures;
    if (long_training.trained) {
        Eyes long_eyes = measure_eyes(long_run, eye_seeds, true, true);
        const model::Codes& c = long_training.codes;
        std::ostringstream found;
        found << "code_gate = " << c.gate_fine << "\n"
              << "code_gate_coarse = " << ((long_training.gate_register >> 5) & 7) << "\n"
              << "code_dcc = " << c.dcc << "\n"
              << "code_dly = " << c.dly << "\n"
              << "code_dsk = " << c.dsk[lane_of_the_lane_bench] << "\n"
              << "code_trim_even = " << c.trim_even[lane_of_the_lane_bench] << "\n"
              << "code_trim_odd = " << c.trim_odd[lane_of_the_lane_bench] << "\n";
        std::ofstream codes(codes_path);
        codes << "# codes the logic found on the model, long channel, no injected skew, lane "
              << lane_of_the_lane_bench << "\n" << found.str();
        if (!codes) throw meas::Error(codes_path + ": write failed");
        figures << found.str();
        figures << "mdl_long_eye_width_ui = " << long_eyes.width_ui << "\n";
        figures << "mdl_long_eye_height_mv = " << long_eyes.height_mv << "\n";
        figures << "mdl_ber_eye_width_ui = " << long_eyes.ber_width_ui << "\n";

        // bathtub of the narrowest sampler, for the datasheet plot
        std::ofstream tub(folder + "bathtub.dat");
        tub << "# shift_ui error_rate, lane " << long_eyes.bathtub_lane << (long_eyes.bathtub_side ? " odd" : " even")
            << " sampler, " << long_eyes.noise_rms_v * 1e3 << " mV and " << long_eyes.jitter_rms_s * 1e12 << " ps rms\n";
        for (const auto& point : long_eyes.bathtub) tub << point.shift_ui << ' ' << point.error_rate << '\n';
        if (!tub) throw meas::Error(folder + "bathtub.dat: write failed");
    } else {
        progress("no codes for the lane bench, and no long-channel eye");
    }

    // short channel without skew: at least 100,000 bits and the eye
    progress("short channel, termination off, no injected skew");
    model::Harness short_run(nominal);
    short_run.slice().attach_link(short_mode.channel, short_mode.receiver, short_mode.vref_v);
    Training short_training = train(short_run);
    train_time = std::max(train_time, short_training.time_us);
    if (short_training.trained) {
        Eyes short_eyes = measure_eyes(short_run, eye_seeds, true);
        Count count = count_errors(short_run, 100, 4);
        figures << "mdl_short_errors = " << count.errors << "\n";
        figures << "mdl_short_bits = " << count.bits << "\n";
        figures << "mdl_short_eye_width_ui = " << short_eyes.width_ui << "\n";
        figures << "mdl_short_eye_height_mv = " << short_eyes.height_mv << "\n";
        figures << "mdl_short_checker_errors = " << count.logic_errors << "\n";
    } else {
        progress("no short-channel reads or eye");
    }

    // injected skews on the long channel, both signs, from 20 ps down until training succeeds
    // The residual is taken from the eyes, because crosstalk from neighbours with other skews
    // moves each lane's eye centre.
    double trained_out = 0, residual = -1, residual_other = -1;
    long residual_bits = 0;
    for (double magnitude : skew_magnitudes_ps) {
        model::Parameters skewed = nominal;
        for (int lane = 0; lane < lanes; ++lane) skewed.skew_ps[lane] = skew_pattern_ps[lane] * magnitude / 20;
        progress("long channel, termination on, injected skews of up to %.0f ps both ways", magnitude);
        model::Harness skew_run(skewed);
        skew_run.slice().attach_link(long_mode.channel, long_mode.receiver, long_mode.vref_v);
        Training training = train(skew_run);
        if (!training.trained) continue;
        progress("  eyes on the deskew seeds");
        Eyes eyes = measure_eyes(skew_run, deskew_seeds, false);
        progress("  eyes on the eye seeds");
        Eyes other = measure_eyes(skew_run, eye_seeds, true);
        trained_out = magnitude;
        residual = eyes.residual_ps;
        residual_other = other.residual_ps;
        residual_bits = other.lane_bits;
        train_time = std::max(train_time, training.time_us);
        progress("  residual skew %.2f ps from the eye centres on the deskew seeds, %.2f ps on the eye seeds "
                 "(%.2f ps from the dsk table less the injected skews)",
                 residual, residual_other, training.residual_ps);
        break;
    }

    std::fputs(figures.str().c_str(), stdout);
    if (long_training.trained && short_training.trained) std::printf("mdl_train_time_us = %.3f\n", train_time);
    std::printf("mdl_long_pad_swing_mv = %.2f\n", (long_mode.channel.high_v - long_mode.channel.low_v) * 1e3);
    std::printf("mdl_short_pad_swing_mv = %.2f\n", (short_mode.channel.high_v - short_mode.channel.low_v) * 1e3);

    // skew rows only when some injected skew trained out; otherwise the rows have no figure
    if (trained_out > 0) {
        std::printf("mdl_skew_injected_max_ps = %.1f\n", trained_out);
        std::printf("mdl_skew_residual_lane_bits = %ld\n", residual_bits);
        if (residual_bits >= residual_bits_min) std::printf("mdl_skew_residual_ps = %.3f\n", residual_other);
        else progress("the eye seeds gave %ld bits a lane, fewer than %ld, so the residual is not printed", residual_bits,
                      residual_bits_min);
        std::printf("mdl_skew_residual_deskew_seeds_ps = %.3f\n", residual);
    } else {
        progress("no injected skew of 5 ps or more trained out, so the skew figures are not printed");
    }
    return 0;
}

// Codes for the transistor lane: the logic trained on the long channel without skew, then one read
// of BURSTS seamless BL32 bursts at those codes, as the lane runs it
// en is placed in the lane by its lead on the static preamble at rxdqs, and each sampler's bits are
// compared from the bit its first clock rise takes here.
int lane_codes(const std::string& settings_path, const std::string& parameters_path, const std::string& codes_path,
               int bursts) {
    Settings settings(settings_path);
    model::Parameters p = model::read_parameters(parameters_path);
    p.vdd = settings.number("vdd");
    read_dsk(settings, p);
    Mode long_mode = read_mode(settings, "long");

    // the lane's own sampler offsets, with cal on
    p.offset_even_mv[lane_of_the_lane_bench] = settings.number("lane_offset_even_mv");
    p.offset_odd_mv[lane_of_the_lane_bench] = settings.number("lane_offset_odd_mv");

    progress("long channel, termination on, no injected skew, codes for lane %d", lane_of_the_lane_bench);
    model::Harness harness(p);
    model::Slice& slice = harness.slice();
    slice.attach_link(long_mode.channel, long_mode.receiver, long_mode.vref_v);
    Training training = train(harness);
    if (!training.trained) throw meas::Error("the logic did not train on the model, so the lane has no codes");

    // one read at the trained codes, its clock edges recorded
    const int lane = lane_of_the_lane_bench;
    harness.write(control, 2);
    for (int side = 0; side < 2; ++side) slice.sampling_edges(lane, side).clear();
    size_t first_opening = slice.openings().size();
    slice.record(true);
    harness.host_read(bursts, true, 5, 0);
    harness.drain();
    slice.record(false);

    const model::Opening* opening = nullptr;
    for (size_t k = first_opening; k < slice.openings().size(); ++k)
        if (slice.openings()[k].read >= 0) opening = &slice.openings()[k];
    if (!opening) throw meas::Error("the gate did not open in the static preamble of the lane's read");
    const model::Read& read = slice.reads()[opening->read];

    // bit under each sampler's first clock rise, from data bit 0 at the sampler input
    double data_start = read.start + 8 * p.period_ps + p.dq_delay_ps + p.skew_ps[lane];
    int first_bit[2];
    for (int side = 0; side < 2; ++side) {
        const auto& edges = slice.sampling_edges(lane, side);
        auto first = std::find_if(edges.begin(), edges.end(), [&](double t) { return t > opening->time; });
        if (first == edges.end()) throw meas::Error("no sampler clock rise after the gate opened");
        first_bit[side] = static_cast<int>(std::floor((*first + p.aperture_ps - data_start) / p.ui_ps()));
    }

    const model::Codes& c = training.codes;
    std::ostringstream found;
    found << "# codes the logic found on the model at its corner, long channel, no injected skew, lane " << lane << "\n"
          << "code_gate = " << c.gate_fine << "\n"
          << "code_gate_coarse = " << ((training.gate_register >> 5) & 7) << "\n"
          << "code_dcc = " << c.dcc << "\n"
          << "code_dly = " << c.dly << "\n"
          << "code_dsk = " << c.dsk[lane] << "\n"
          << "code_trim_even = " << c.trim_even[lane] << "\n"
          << "code_trim_odd = " << c.trim_odd[lane] << "\n"
          << "code_slip = " << harness.read(slip + lane) << "\n"
          << "en_lead_ps = " << read.start - opening->enabled << "\n"
          << "into_preamble_ps = " << opening->into_preamble_ps << "\n"
          << "first_ck_bit = " << first_bit[0] << "\n"
          << "first_ckb_bit = " << first_bit[1] << "\n"
          << "train_time_us = " << training.time_us << "\n";
    std::ofstream codes(codes_path);
    codes << found.str();
    if (!codes) throw meas::Error(codes_path + ": write failed");
    std::fputs(found.str().c_str(), stdout);
    return 0;
}

// far-pad DC levels of one channel run, for the receiver run's common mode
int levels(const std::string& settings_path, const std::string& mode) {
    Settings settings(settings_path);
    model::Channel channel = read_channel(settings, mode);
    std::printf("low_v = %.6g\nhigh_v = %.6g\nmid_v = %.6g\n", channel.low_v, channel.high_v,
                (channel.low_v + channel.high_v) / 2);
    return 0;
}

// Link model on the bits of a transistor lane run
// The lane file names the run's stimulus sources, its read timing and its transistor eye.
int replay(const std::string& settings_path, const std::string& lane_path) {
    Settings settings(settings_path);
    Settings lane(lane_path);
    const double vdd = settings.number("vdd");
    const double ui = lane.number("ui_s");
    const double data_start = lane.number("data_start_s");
    const double read_period = lane.number("read_period_s");
    const double stop = lane.number("stop_s");
    if (lane.text("mode") != "long") throw meas::Error("only the long mode's termination holds an undriven line low");
    Mode mode = read_mode(settings, "long");

    // read the lines back on one UI grid through the whole run
    double origin = data_start - std::floor(data_start / ui + 1e-6) * ui;
    long count = static_cast<long>(std::ceil((stop - origin) / ui));
    auto line_bits = [&](const std::string& key) {
        std::istringstream fields(lane.text(key));
        std::string path, source;
        if (!(fields >> path >> source)) throw meas::Error(key + " needs a file and a source name");
        return meas::pwl_bits(meas::read_pwl_file(path, source, vdd), origin, ui, count, vdd / 2, 1e-12);
    };
    meas::Bits victim = line_bits("victim"), enable = line_bits("enable");
    meas::Bits neighbour_a = line_bits("neighbour_a"), neighbour_b = line_bits("neighbour_b");

    // An undriven line rests where a driven 0 does, because the termination pulls it to ground,
    // so the model's idle low stands for high impedance only while every line is 0 then.
    long undriven = 0;
    for (long k = 0; k < count; ++k) {
        if (enable[k]) continue;
        ++undriven;
        if (victim[k] || neighbour_a[k] || neighbour_b[k])
            throw meas::Error("a line carries a 1 while its driver is off, which the model cannot replay");
    }
    progress("replay: %ld UIs from %.3f ns, %ld of them undriven", count, origin * 1e9, undriven);

    // model waveform at the sampler inputs
    model::LaneWave wave(mode.channel, mode.receiver, mode.vref_v, ui * 1e12, 16);
    wave.set_history(stop * 1e12 + 1000);
    wave.add_bits(0, origin * 1e12, victim);
    wave.add_bits(1, origin * 1e12, neighbour_a);
    wave.add_bits(2, origin * 1e12, neighbour_b);
    meas::Waveform diff;
    std::vector<double> pad;
    diff.name = "model";
    for (double t = 0; t <= stop * 1e12; t += ui * 1e12 / 32) {
        diff.time.push_back(t * 1e-12);
        diff.value.push_back(wave.input_mv(t) * 1e-3);
        pad.push_back(wave.pad_v(t));
    }
    std::ofstream out(lane.text("wave_out"));
    out << "time pad input\n";
    for (size_t k = 0; k < diff.time.size(); ++k) out << diff.time[k] << " " << pad[k] << " " << diff.value[k] << "\n";
    if (!out) throw meas::Error(lane.text("wave_out") + ": write failed");

    // eye against the sent bits, framed as the transistor eye is
    std::vector<meas::Bits> sent;
    meas::read_bits_file(lane.text("sent"), &sent);
    meas::FrameOptions options;
    options.ui = ui;
    for (size_t b = 0; b < sent.size(); ++b) options.burst_starts.push_back(data_start + static_cast<double>(b) * read_period);
    meas::Frame eye = meas::measure_centre(diff, sent, options);
    double delay_ps = eye.delay_s * 1e12;
    progress("replay: model eye %.1f mV and %.3f UI, centre %.2f ps after launch plus half a UI, correlation %.3f",
             eye.height_v * 1e3, eye.width_ui, delay_ps, eye.correlation);

    // model opening at the transistor eye's centre
    double schematic_delay_ps = lane.number("schematic_delay_ps");
    std::vector<double> centres;
    for (size_t b = 0; b < sent.size(); ++b)
        for (size_t j = 0; j < sent[b].size(); ++j)
            centres.push_back(options.burst_starts[b] + schematic_delay_ps * 1e-12 + (static_cast<double>(j) + 0.5) * ui);
    auto at_schematic = meas::sampled_eye(diff, sent, options, schematic_delay_ps * 1e-12, centres);

    double schematic_height = lane.number("schematic_height_mv");
    double schematic_width = lane.number("schematic_width_ui");
    std::printf("mdl_eye_height_mv = %.2f\n", eye.height_v * 1e3);
    std::printf("mdl_eye_width_ui = %.4f\n", eye.width_ui);
    std::printf("mdl_eye_delay_ps = %.2f\n", delay_ps);
    std::printf("mdl_eye_correlation = %.4f\n", eye.correlation);
    std::printf("mdl_eye_height_at_sch_centre_mv = %.2f\n", at_schematic.height_v * 1e3);
    std::printf("agree_eye_height_pct = %.2f\n", meas::agreement_pct(eye.height_v * 1e3, schematic_height));
    std::printf("agree_eye_width_pct = %.2f\n", meas::agreement_pct(eye.width_ui, schematic_width));
    std::printf("agree_centre_ps = %.2f\n", delay_ps - schematic_delay_ps);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::string usage = "usage: tisdq-model-bench run SETTINGS PARAMETERS CODES_OUT\n"
                        "       tisdq-model-bench levels SETTINGS long|short\n"
                        "       tisdq-model-bench replay SETTINGS LANE\n"
                        "       tisdq-model-bench lane SETTINGS PARAMETERS CODES_OUT BURSTS\n";
    try {
        std::vector<std::string> args(argv + 1, argv + argc);
        if (args.size() == 4 && args[0] == "run") return run(args[1], args[2], args[3]);
        if (args.size() == 3 && args[0] == "replay") return replay(args[1], args[2]);
        if (args.size() == 5 && args[0] == "lane")
            return lane_codes(args[1], args[2], args[3], static_cast<int>(meas::parse_integer(args[4], "BURSTS")));
        if (args.size() == 3 && args[0] == "levels" && (args[2] == "long" || args[2] == "short")) return levels(args[1], args[2]);
        std::fputs(usage.c_str(), stderr);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "tisdq-model-bench: %s\n", error.what());
        return 2;
    }
}
