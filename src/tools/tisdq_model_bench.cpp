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

// measured parameters, each with the deck and measurement it comes from
class ParameterFile {
public:
    void add(const std::string& key, double value, const std::string& source) {
        char text[64];
        std::snprintf(text, sizeof text, "%.6g", value);
        lines_ << key << " = " << text << "  # " << source << "\n";
        progress("%s = %s (%s)", key.c_str(), text, source.c_str());
    }
    void add(const std::string& key, const model::Parameters::Table& table, const std::string& source) {
        std::ostringstream values;
        for (const auto& [code, value] : table) values << ' ' << code << ' ' << value;
        lines_ << key << " =" << values.str() << "  # " << source << "\n";
        progress("%s =%s (%s)", key.c_str(), values.str().c_str(), source.c_str());
    }
    std::string text() const { return lines_.str(); }

private:
    std::ostringstream lines_;
};

std::vector<double> edge_times(const meas::Waveform& wave, double level, meas::Edge edge, meas::Window window = {}) {
    return meas::crossing_times(meas::crossings(wave, level), window, edge);
}

// first crossing of the given direction after a time, or an error naming what is missing
double first_after(const meas::Waveform& wave, double level, meas::Edge edge, double from, const std::string& what) {
    auto times = edge_times(wave, level, edge, {from, wave.stop()});
    if (times.empty()) throw meas::Error("no " + what);
    return times.front();
}

// dsk delay of the rising and falling edge at each code, in the second period of its hold
void measure_dsk(const Settings& settings, ParameterFile& out) {
    auto waves = meas::read_columns(settings.text("dsk_table"), {"v(sin)", "v(kout)"});
    double lead = settings.number("dsk_lead_ps");
    double period = settings.number("clock_period_ps");
    double hold = settings.number("dsk_hold_periods");
    if (hold < 3) throw meas::Error("dsk codes must be held three periods at least, so that no measured edge meets a code change");
    auto codes = settings.list("dsk_codes");
    meas::DelayOptions options;
    options.level_a = options.level_b = settings.number("vdd") / 2;
    model::Parameters::Table rise_table, fall_table;
    for (size_t k = 0; k < codes.size(); ++k) {
        double from = (lead + (hold * k + 1) * period - period / 4) * 1e-12;
        meas::Window window{from, from + period * 1e-12};
        options.edges = meas::EdgeSelect::rise;
        auto rise = meas::measure_delay(waves[0], waves[1], options, window);
        options.edges = meas::EdgeSelect::fall;
        auto fall = meas::measure_delay(waves[0], waves[1], options, window);
        if (rise.edges != 1 || fall.edges != 1) throw meas::Error("a dsk code window holds no single rise and fall");
        rise_table.push_back({codes[k], rise.mean_s * 1e12});
        fall_table.push_back({codes[k], fall.mean_s * 1e12});
    }
    out.add("dsk_rise_table", rise_table, "dsk.sp: driver to dsk output, rising, second period of each code");
    out.add("dsk_fall_table", fall_table, "dsk.sp: driver to dsk output, falling, second period of each code");
}

// DQ at the sampler inputs after DQS at rxdqs, for edges launched together at the DRAM
// The DQ crossing is taken at the middle of the receiver output's levels before and after the edge.
void measure_flight(const Settings& settings, ParameterFile& out) {
    auto waves = meas::read_columns(settings.text("flight_table"), {"v(ft)", "v(fc)", "v(outp)", "v(outn)"});
    double launch = settings.number("flight_launch_ps") * 1e-12;
    auto edge = static_cast<size_t>(settings.number("flight_dq_edge"));
    auto strobe = meas::difference(waves[0], waves[1]);
    auto data = meas::difference(waves[2], waves[3]);
    auto strobe_rises = edge_times(strobe, 0, meas::Edge::rise, {settings.number("flight_start_ps") * 1e-12, strobe.stop()});
    if (strobe_rises.size() <= edge) throw meas::Error("fewer DQS rises at rxdqs than the flight run launched");
    double strobe_at = strobe_rises[edge];
    double middle = (data.at(launch) + data.value.back()) / 2;
    double data_at = first_after(data, middle, meas::Edge::rise, launch, "DQ rise at the sampler inputs");
    progress("flight: DQS at rxdqs %.1f ps and DQ at the sampler inputs %.1f ps after the DRAM edge",
             (strobe_at - launch) * 1e12, (data_at - launch) * 1e12);
    out.add("dq_delay_ps", (data_at - strobe_at) * 1e12,
            "flight.sp: DQ crossing at the sampler inputs less DQS crossing at rxdqs, launched together at the DRAM");
}

// strobe path from rxdqs to the CK pins at dly 0 and dsk 0, the last period of each dcc code
// CK and CKB edges are paired with the pad edges from the last one back, since every pad edge
// passes the open gate and the path holds no other edge at the end.
void measure_origin(const Settings& settings, ParameterFile& out) {
    auto waves = meas::read_columns(settings.text("origin_table"), {"v(ft)", "v(fc)", "v(ck)", "v(ckb)"});
    const double period = settings.number("clock_period_ps") * 1e-12;
    const double start = settings.number("origin_start_ps") * 1e-12;
    const double level = settings.number("vdd") / 2;
    const int hold = static_cast<int>(settings.number("origin_hold_periods"));
    auto codes = settings.list("origin_dcc_codes");
    auto pads = meas::difference(waves[0], waves[1]);
    meas::Window after{start - period / 4, pads.stop()};
    auto pad_rise = edge_times(pads, 0, meas::Edge::rise, after), pad_fall = edge_times(pads, 0, meas::Edge::fall, after);
    auto ck_rise = edge_times(waves[2], level, meas::Edge::rise, after);
    auto ckb_rise = edge_times(waves[3], level, meas::Edge::rise, after);
    const size_t periods = codes.size() * hold;
    if (pad_rise.size() < periods || pad_fall.size() < periods || ck_rise.size() < pad_rise.size() ||
        ckb_rise.size() < pad_fall.size())
        throw meas::Error("the origin run holds fewer CK or CKB rises than strobe edges at rxdqs");
    auto delay = [&](int p, bool rising) {
        const auto& in = rising ? pad_rise : pad_fall;
        const auto& clock = rising ? ck_rise : ckb_rise;
        return clock[clock.size() - in.size() + p] - in[p];
    };

    model::Parameters::Table duty;
    double origin = 0;
    for (size_t k = 0; k < codes.size(); ++k) {
        int p = static_cast<int>(k) * hold + hold - 1;
        double rise = delay(p, true), fall = delay(p, false);
        double centre = (rise + fall) / 2 * 1e12;
        duty.push_back({codes[k], (fall - rise) / period * 100});
        progress("origin: dcc %g, CK rise %.2f ps and CKB rise %.2f ps after rxdqs (period before %.2f and %.2f ps), "
                 "centre %.2f ps, duty added %+.2f %%", codes[k], rise * 1e12, fall * 1e12, delay(p - 1, true) * 1e12,
                 delay(p - 1, false) * 1e12, centre, duty.back().second);
        if (k == 0) origin = centre;
    }
    std::sort(duty.begin(), duty.end());
    char source[160];
    std::snprintf(source, sizeof source,
                  "origin.sp: mean of rxdqs rise to CK rise and rxdqs fall to CKB rise, dly 0, dsk 0, dcc %g", codes[0]);
    out.add("strobe_delay_ps", origin, source);
    out.add("dcc_duty_table", duty, "origin.sp: CKB rise less CK rise delay from rxdqs, over the period, dly 0, dsk 0");
}

// dly input to output, second period after each code change with the strobe stopped
void measure_dly(const Settings& settings, ParameterFile& out) {
    auto waves = meas::read_columns(settings.text("dly_table"), {"v(in)", "v(out)"});
    const double level = settings.number("vdd") / 2;
    std::ifstream file(settings.text("dly_schedule"));
    if (!file) throw meas::Error(settings.text("dly_schedule") + ": cannot read");
    std::vector<std::pair<double, double>> slots;  // code, change time
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream fields(line);
        double code, change, rise;
        if (line.empty() || line[0] == '#') continue;
        if (!(fields >> code >> change >> rise)) throw meas::Error("dly schedule line '" + line + "' is not code, change and rise");
        slots.push_back({code, change});
    }
    if (slots.size() < 2) throw meas::Error("the dly schedule holds fewer than two codes");
    model::Parameters::Table rise_table, fall_table;
    for (size_t k = 0; k < slots.size(); ++k) {
        meas::Window window{slots[k].second, k + 1 < slots.size() ? slots[k + 1].second : waves[0].stop()};
        for (meas::Edge edge : {meas::Edge::rise, meas::Edge::fall}) {
            auto in = edge_times(waves[0], level, edge, window), out_edges = edge_times(waves[1], level, edge, window);
            if (in.size() != 2 || out_edges.size() != 2) throw meas::Error("a dly code window holds no two input and output edges");
            (edge == meas::Edge::rise ? rise_table : fall_table).push_back({slots[k].first, (out_edges[1] - in[1]) * 1e12});
        }
    }
    out.add("dly_rise_table", rise_table, "dly.sp: driver to dly output, rising, second period after a stopped-strobe code change");
    out.add("dly_fall_table", fall_table, "dly.sp: driver to dly output, falling, second period after a stopped-strobe code change");
}

// en to run at fine codes 0 and 31 with the strobe low, and en's fall to run's
void measure_gate(const Settings& settings, ParameterFile& out) {
    auto waves = meas::read_columns(settings.text("gate_table"), {"v(en)", "v(run)"});
    const double level = settings.number("vdd") / 2;
    auto en_rise = [&](const std::string& key) {
        return first_after(waves[0], level, meas::Edge::rise, settings.number(key) * 1e-12 - 10e-12, "en rise");
    };
    double first = en_rise("gate_rise_ps"), again = en_rise("gate_again_ps");
    double fall = first_after(waves[0], level, meas::Edge::fall, settings.number("gate_fall_ps") * 1e-12 - 10e-12, "en fall");
    double low = first_after(waves[1], level, meas::Edge::rise, first, "run rise at code 0") - first;
    double run_fall = first_after(waves[1], level, meas::Edge::fall, fall, "run fall") - fall;
    double high = first_after(waves[1], level, meas::Edge::rise, again, "run rise at code 31") - again;
    out.add("gate_delay_ps", low * 1e12, "gate.sp: en rise to run rise at fine code 0, strobe low");
    out.add("gate_step_ps", (high - low) / 31 * 1e12, "gate.sp: en rise to run rise at code 31 less code 0, over 31");
    out.add("gate_run_fall_ps", run_fall * 1e12, "gate.sp: en fall to run fall");
}

struct Decision {
    double time;
    double input_v;
    bool q;
};

// decisions of one sampler: its clock's rises from FROM, the input 5 ps before and q 70 ps after
std::vector<Decision> decisions(const meas::Waveform& clock, const meas::Waveform& input, const meas::Waveform& q,
                                double level, double from) {
    std::vector<Decision> list;
    for (double t : edge_times(clock, level, meas::Edge::rise, {from, clock.stop() - 70e-12}))
        list.push_back({t, input.at(t - 5e-12), q.at(t + 70e-12) > level});
    return list;
}

// midpoint between the highest value that left the flag clear and the lowest that set it
double bracket(const std::vector<std::pair<double, bool>>& points, const std::string& what) {
    double clear = -1e9, set = 1e9;
    for (const auto& [value, flag] : points) {
        if (flag) set = std::min(set, value);
        else clear = std::max(clear, value);
    }
    if (clear < -1e8 || set > 1e8) throw meas::Error("the " + what + " search never changed its decision");
    return (clear + set) / 2;
}

// trip points of the even sampler at the low trim code and the odd one at the high code, and the
// pad edge time that each sampler just sees at code 32, from the sampler deck's searches
void measure_sampler(const Settings& settings, ParameterFile& out) {
    auto waves = meas::read_columns(settings.text("sampler_table"), {"v(ck)", "v(ckb)", "v(outp)", "v(outn)", "v(qe)", "v(qo)"});
    const double level = settings.number("vdd") / 2;
    const double first = settings.number("sampler_first_ps") * 1e-12;
    const double period = settings.number("clock_period_ps") * 1e-12;
    const double low = settings.number("sampler_trim_low"), high = settings.number("sampler_trim_high");
    auto input = meas::difference(waves[2], waves[3]);
    auto even = decisions(waves[0], input, waves[4], level, first - period / 4);
    auto odd = decisions(waves[1], input, waves[5], level, first);
    if (even.size() < 12 || odd.size() < 12) throw meas::Error("the sampler run holds fewer than twelve decisions a sampler");

    std::vector<std::pair<double, bool>> even_trip, odd_trip;
    for (int k = 0; k < 6; ++k) {
        even_trip.push_back({even[k].input_v * 1e3, even[k].q});
        odd_trip.push_back({odd[k].input_v * 1e3, odd[k].q});
    }
    double trip_low = bracket(even_trip, "even sampler's input"), trip_high = bracket(odd_trip, "odd sampler's input");
    double offset = -(trip_low + trip_high) / 2;
    progress("sampler: trip points %.2f mV (even, code %g) and %.2f mV (odd, code %g)", trip_low, low, trip_high, high);

    // time from the clock crossing to the input's crossing of the trip level, rising for the even
    // sampler and falling for the odd one, and whether the decision took the new level
    auto aperture = [&](const std::vector<Decision>& list, bool rising, const std::string& name) {
        std::vector<std::pair<double, bool>> points;
        for (int k = 6; k < 12; ++k) {
            double t = list[k].time;
            auto near = edge_times(input, -offset * 1e-3, rising ? meas::Edge::rise : meas::Edge::fall,
                                   {t - period / 4, t + period / 4});
            if (near.size() != 1) throw meas::Error("no single input edge at the " + name + " sampler's decision");
            bool seen = rising ? list[k].q : !list[k].q;
            points.push_back({(near.front() - t) * 1e12, !seen});
        }
        return bracket(points, name + " sampler's edge");
    };
    double even_aperture = aperture(even, true, "even"), odd_aperture = aperture(odd, false, "odd");
    progress("sampler: apertures %.2f ps (even) and %.2f ps (odd)", even_aperture, odd_aperture);

    out.add("trim_step_mv", (trip_high - trip_low) / (high - low),
            "sampler.sp: odd sampler's trip point at the high trim code less the even one's at the low code, over the codes");
    out.add("sampler_offset_mv", offset, "sampler.sp: minus the mean of the two trip points, whose codes lie either side of 32");
    char source[200];
    std::snprintf(source, sizeof source,
                  "sampler.sp: clock crossing to the clean input edge that just flips the decision, mean of even %.2f and odd %.2f",
                  even_aperture, odd_aperture);
    out.add("aperture_ps", (even_aperture + odd_aperture) / 2, source);
}

// detector offset from the threshold ramp, time constant from the filters' step
// The model's two poles are equal, and their step crosses half way at 1.678 time constants.
void measure_detector(const Settings& settings, ParameterFile& out) {
    Settings thresholds(settings.text("detector_thresholds"));
    double chop0 = thresholds.number("threshold_chop0_mv"), chop1 = thresholds.number("threshold_chop1_mv");
    progress("detector: thresholds %.3f mV (chop low) and %.3f mV (chop high) in ck - ckb", chop0, chop1);
    out.add("detector_offset_mv", (chop1 - chop0) / 2, "detector.sp: half the chop-high threshold less the chop-low one, ramp of ck - ckb");

    auto waves = meas::read_columns(settings.text("detector_step_table"), {"v(ck)", "v(xdet.fa)", "v(xdet.fb)"});
    const double level = settings.number("vdd") / 2;
    double step = first_after(waves[0], level, meas::Edge::rise, settings.number("detector_step_ps") * 1e-12, "CK step");
    double middle = first_after(meas::difference(waves[1], waves[2]), 0, meas::Edge::rise, step, "filtered CK past CKB");
    out.add("detector_tau_ps", (middle - step) / 1.67835 * 1e12,
            "detector_step.sp: CK step to the filtered CK and CKB crossing, over 1.678");
}

// every measured parameter of one run's parameter decks, as a parameter file on standard output
int parameters(const std::string& settings_path) {
    Settings settings(settings_path);
    ParameterFile out;
    measure_flight(settings, out);
    measure_origin(settings, out);
    measure_dly(settings, out);
    measure_gate(settings, out);
    measure_sampler(settings, out);
    measure_detector(settings, out);
    measure_dsk(settings, out);
    std::printf("# link model parameters measured at the corner, each with its deck and measurement\n%s", out.text().c_str());
    return 0;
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

// every parameter the bench's model uses, with where its value comes from
void list_parameters(const model::Parameters& p, const std::map<std::string, std::string>& notes) {
    auto table = [](const model::Parameters::Table& t) {
        std::ostringstream text;
        for (const auto& [code, value] : t) text << (text.tellp() ? " " : "") << code << ':' << value;
        return t.empty() ? std::string("(none)") : text.str();
    };
    auto list = [](const std::array<double, lanes>& values) {
        std::ostringstream text;
        for (double v : values) text << (text.tellp() ? " " : "") << v;
        return text.str();
    };
    auto number = [](double v) {
        char text[32];
        std::snprintf(text, sizeof text, "%g", v);
        return std::string(text);
    };
    const std::string nominal = "nominal, not measured";
    const bool dcc_table = !p.dcc_duty_table.empty();
    const std::vector<std::array<std::string, 3>> rows = {
        {"vdd", number(p.vdd), "corner supply of the bench settings"},
        {"period_ps", number(p.period_ps), nominal},
        {"controller_period_ps", number(p.controller_period_ps), nominal},
        {"round_trip_ps", number(p.round_trip_ps), nominal},
        {"strobe_duty_pct", number(p.strobe_duty_pct), "bench setting (DRAM strobe duty)"},
        {"channel_duty_gain", number(p.channel_duty_gain),
         p.strobe_duty_pct == 50 ? nominal + ", no effect at a 50 % strobe" : nominal},
        {"chatter_low_min_ps", number(p.chatter_low_min_ps), nominal},
        {"chatter_low_max_ps", number(p.chatter_low_max_ps), nominal},
        {"chatter_high_min_ps", number(p.chatter_high_min_ps), nominal},
        {"chatter_high_max_ps", number(p.chatter_high_max_ps), nominal},
        {"gate_delay_ps", number(p.gate_delay_ps), nominal},
        {"gate_step_ps", number(p.gate_step_ps), nominal},
        {"gate_run_fall_ps", number(p.gate_run_fall_ps), nominal},
        {"dcc_duty_table", table(p.dcc_duty_table), nominal},
        {"path_duty_pct", number(p.path_duty_pct), dcc_table ? "not used, dcc_duty_table replaces it" : nominal},
        {"dcc_step_pct", number(p.dcc_step_pct), dcc_table ? "not used, dcc_duty_table replaces it" : nominal},
        {"dcc_neutral", number(p.dcc_neutral), dcc_table ? "not used, dcc_duty_table replaces it" : nominal},
        {"dly_rise_table", table(p.dly_rise_table), nominal},
        {"dly_fall_table", table(p.dly_fall_table), nominal},
        {"dly_step_ps", number(p.dly_step_ps), p.dly_rise_table.empty() ? nominal : "not used, the dly tables replace it"},
        {"dsk_rise_table", table(p.dsk_rise_table), nominal},
        {"dsk_fall_table", table(p.dsk_fall_table), nominal},
        {"dsk_step_ps", number(p.dsk_step_ps), p.dsk_rise_table.empty() ? nominal : "not used, the dsk tables replace it"},
        {"strobe_delay_ps", number(p.strobe_delay_ps), nominal},
        {"dq_delay_ps", number(p.dq_delay_ps), nominal},
        {"aperture_ps", number(p.aperture_ps), nominal},
        {"offset_sigma_mv", number(p.offset_sigma_mv), nominal + ", the bench draws no mismatch"},
        {"offset_seed", number(p.offset_seed), "bench setting"},
        {"sampler_offset_mv", number(p.sampler_offset_mv), nominal},
        {"offset_even_mv", list(p.offset_even_mv), "drawn from offset_seed and offset_sigma_mv, plus sampler_offset_mv"},
        {"offset_odd_mv", list(p.offset_odd_mv), "drawn from offset_seed and offset_sigma_mv, plus sampler_offset_mv"},
        {"trim_step_mv", number(p.trim_step_mv), nominal},
        {"detector_tau_ps", number(p.detector_tau_ps), nominal},
        {"detector_offset_mv", number(p.detector_offset_mv), nominal},
        {"wclk_delay_ps", number(p.wclk_delay_ps), nominal},
        {"dq_swing_mv, dq_tau_ps, dq_jitter_ps", "-", "not used, the link model's channel and receiver replace them"},
    };
    progress("parameters of the model and their sources:");
    for (const auto& [key, value, fallback] : rows) {
        auto found = notes.find(key);
        std::string source = found == notes.end() ? fallback : "measured, " + (found->second.empty() ? "no deck named" : found->second);
        progress("  %s = %s  [%s]", key.c_str(), value.c_str(), source.c_str());
    }
}

// dly codes at which each sampler's clock edge plus its aperture meets a DQ transition at its
// input, at dsk 32 and the dcc code the duty step starts from
void list_flip_codes(const model::Parameters& p) {
    const int dsk = 32, dcc = 64;
    const double stretch = p.path_duty_at(dcc) / 100 * p.period_ps;
    for (int side = 0; side < 2; ++side) {
        bool rising = side == 0;
        auto phase = [&](int code) {
            double edge = p.strobe_delay_ps + p.dly_delay_ps(code, rising) + p.dsk_delay_ps(dsk, rising) +
                          (rising ? -stretch / 2 : p.period_ps / 2 + stretch / 2) + p.aperture_ps - p.dq_delay_ps;
            return std::floor(edge / p.ui_ps());
        };
        std::string codes;
        for (int code = 1; code < 512; ++code)
            if (phase(code) != phase(code - 1)) codes += " " + std::to_string(code);
        progress("flip codes of the %s sampler (dly, at dsk %d and dcc %d):%s", rising ? "even" : "odd", dsk, dcc,
                 codes.empty() ? " none" : codes.c_str());
    }
}

// parameters of the bench's block runs at the corner's supply, listed with their sources
model::Parameters bench_parameters(const Settings& settings, const std::string& parameters_path) {
    model::Parameters p = model::read_parameters(parameters_path);
    p.vdd = settings.number("vdd");
    list_parameters(p, model::read_parameter_notes(parameters_path));
    list_flip_codes(p);
    return p;
}

int run(const std::string& settings_path, const std::string& parameters_path, const std::string& codes_path) {
    Settings settings(settings_path);
    model::Parameters nominal = bench_parameters(settings, parameters_path);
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
    model::Parameters p = bench_parameters(settings, parameters_path);
    Mode long_mode = read_mode(settings, "long");

    // The lane's samplers carry no mismatch draw, so their offset is the measured systematic one.
    p.offset_even_mv[lane_of_the_lane_bench] = p.sampler_offset_mv;
    p.offset_odd_mv[lane_of_the_lane_bench] = p.sampler_offset_mv;

    progress("long channel, termination on, no injected skew, codes for lane %d", lane_of_the_lane_bench);
    model::Harness harness(p);
    model::Slice& slice = harness.slice();
    slice.attach_link(long_mode.channel, long_mode.receiver, long_mode.vref_v);
    const std::string folder = codes_path.substr(0, codes_path.find_last_of('/') + 1);
    std::ofstream trace(folder + "training.trace");
    Training training = train(harness, &trace);
    if (!trace) throw meas::Error(folder + "training.trace: write failed");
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
                        "       tisdq-model-bench parameters BLOCK_SETTINGS\n"
                        "       tisdq-model-bench levels SETTINGS long|short\n"
                        "       tisdq-model-bench replay SETTINGS LANE\n"
                        "       tisdq-model-bench lane SETTINGS PARAMETERS CODES_OUT BURSTS\n";
    try {
        std::vector<std::string> args(argv + 1, argv + argc);
        if (args.size() == 4 && args[0] == "run") return run(args[1], args[2], args[3]);
        if (args.size() == 3 && args[0] == "replay") return replay(args[1], args[2]);
        if (args.size() == 5 && args[0] == "lane")
            return lane_codes(args[1], args[2], args[3], static_cast<int>(meas::parse_integer(args[4], "BURSTS")));
        if (args.size() == 2 && args[0] == "parameters") return parameters(args[1]);
        if (args.size() == 3 && args[0] == "levels" && (args[2] == "long" || args[2] == "short")) return levels(args[1], args[2]);
        std::fputs(usage.c_str(), stderr);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "tisdq-model-bench: %s\n", error.what());
        return 2;
    }
}
