// Slice model parameters
#include "parameters.hpp"

#include "meas/error.hpp"
#include "meas/lines.hpp"
#include "meas/number.hpp"

#include <cmath>
#include <cstdint>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <vector>

namespace model {

namespace {

// uniform in (0, 1) from a 64-bit mix, so draws do not depend on the library
double uniform(uint64_t& state) {
    state += 0x9e3779b97f4a7c15ull;
    uint64_t z = state;
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ull;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebull;
    z ^= z >> 31;
    return (static_cast<double>(z >> 11) + 0.5) / 9007199254740992.0;
}

std::array<double, lanes> parse_list(const std::string& key, const std::string& value) {
    std::istringstream fields(value);
    std::array<double, lanes> list{};
    std::string field;
    int count = 0;
    while (fields >> field) {
        if (count == lanes) throw meas::Error(key + " takes " + std::to_string(lanes) + " values");
        list[count++] = meas::parse_number(field, key);
    }
    if (count != lanes) throw meas::Error(key + " takes " + std::to_string(lanes) + " values, not " + std::to_string(count));
    return list;
}

Parameters::Table parse_table(const std::string& key, const std::string& value) {
    std::istringstream fields(value);
    std::vector<double> numbers;
    std::string field;
    while (fields >> field) numbers.push_back(meas::parse_number(field, key));
    if (numbers.size() < 4 || numbers.size() % 2) throw meas::Error(key + " takes pairs of code and delay, two at least");
    Parameters::Table table;
    for (size_t k = 0; k < numbers.size(); k += 2) {
        if (!table.empty() && !(numbers[k] > table.back().first)) throw meas::Error(key + " codes must rise");
        table.push_back({numbers[k], numbers[k + 1]});
    }
    return table;
}

}  // namespace

double interpolate(const Parameters::Table& table, double code) {
    if (table.empty()) throw meas::Error("an empty table was interpolated");
    if (code <= table.front().first) return table.front().second;
    if (code >= table.back().first) return table.back().second;
    size_t k = 1;
    while (table[k].first < code) ++k;
    double fraction = (code - table[k - 1].first) / (table[k].first - table[k - 1].first);
    return table[k - 1].second + (table[k].second - table[k - 1].second) * fraction;
}

double Parameters::dsk_delay_ps(int code, bool rising) const {
    const Table& table = rising ? dsk_rise_table : dsk_fall_table;
    if (table.empty()) return code * dsk_step_ps;
    return interpolate(table, code) - interpolate(table, 0);
}

double Parameters::dly_delay_ps(int code, bool rising) const {
    const Table& table = rising ? dly_rise_table : dly_fall_table;
    if (table.empty()) return code * dly_step_ps;
    return interpolate(table, code) - interpolate(table, 0);
}

double Parameters::path_duty_at(int dcc) const {
    if (dcc_duty_table.empty()) return (dcc - dcc_neutral) * dcc_step_pct + path_duty_pct;
    return interpolate(dcc_duty_table, dcc);
}

void draw_offsets(Parameters& parameters) {
    uint64_t state = parameters.offset_seed;
    for (int lane = 0; lane < lanes; ++lane) {
        for (double* offset : {&parameters.offset_even_mv[lane], &parameters.offset_odd_mv[lane]}) {
            double u1 = uniform(state), u2 = uniform(state);
            *offset = parameters.offset_sigma_mv * std::sqrt(-2 * std::log(u1)) * std::cos(2 * M_PI * u2) +
                      parameters.sampler_offset_mv;
        }
    }
}

Parameters nominal() {
    Parameters parameters;
    draw_offsets(parameters);
    return parameters;
}

void set_parameter(Parameters& p, const std::string& key, const std::string& value) {
    auto number = [&]() { return meas::parse_number(value, key); };
    auto whole = [&]() {
        long n = meas::parse_integer(value, key);
        if (n < 0) throw meas::Error(key + " must not be negative");
        return n;
    };
    static const std::map<std::string, std::function<void(Parameters&, double)>> numbers = {
        {"period_ps", [](Parameters& q, double v) { q.period_ps = v; }},
        {"controller_period_ps", [](Parameters& q, double v) { q.controller_period_ps = v; }},
        {"vdd", [](Parameters& q, double v) { q.vdd = v; }},
        {"round_trip_ps", [](Parameters& q, double v) { q.round_trip_ps = v; }},
        {"strobe_duty_pct", [](Parameters& q, double v) { q.strobe_duty_pct = v; }},
        {"channel_duty_gain", [](Parameters& q, double v) { q.channel_duty_gain = v; }},
        {"path_duty_pct", [](Parameters& q, double v) { q.path_duty_pct = v; }},
        {"chatter_low_min_ps", [](Parameters& q, double v) { q.chatter_low_min_ps = v; }},
        {"chatter_low_max_ps", [](Parameters& q, double v) { q.chatter_low_max_ps = v; }},
        {"chatter_high_min_ps", [](Parameters& q, double v) { q.chatter_high_min_ps = v; }},
        {"chatter_high_max_ps", [](Parameters& q, double v) { q.chatter_high_max_ps = v; }},
        {"gate_delay_ps", [](Parameters& q, double v) { q.gate_delay_ps = v; }},
        {"gate_step_ps", [](Parameters& q, double v) { q.gate_step_ps = v; }},
        {"gate_run_fall_ps", [](Parameters& q, double v) { q.gate_run_fall_ps = v; }},
        {"dcc_step_pct", [](Parameters& q, double v) { q.dcc_step_pct = v; }},
        {"dly_step_ps", [](Parameters& q, double v) { q.dly_step_ps = v; }},
        {"dsk_step_ps", [](Parameters& q, double v) { q.dsk_step_ps = v; }},
        {"strobe_delay_ps", [](Parameters& q, double v) { q.strobe_delay_ps = v; }},
        {"dq_delay_ps", [](Parameters& q, double v) { q.dq_delay_ps = v; }},
        {"dq_swing_mv", [](Parameters& q, double v) { q.dq_swing_mv = v; }},
        {"dq_tau_ps", [](Parameters& q, double v) { q.dq_tau_ps = v; }},
        {"dq_jitter_ps", [](Parameters& q, double v) { q.dq_jitter_ps = v; }},
        {"offset_sigma_mv", [](Parameters& q, double v) { q.offset_sigma_mv = v; }},
        {"trim_step_mv", [](Parameters& q, double v) { q.trim_step_mv = v; }},
        {"aperture_ps", [](Parameters& q, double v) { q.aperture_ps = v; }},
        {"data_jitter_rms_ps", [](Parameters& q, double v) { q.data_jitter_rms_ps = v; }},
        {"strobe_jitter_rms_ps", [](Parameters& q, double v) { q.strobe_jitter_rms_ps = v; }},
        {"sampler_noise_rms_mv", [](Parameters& q, double v) { q.sampler_noise_rms_mv = v; }},
        {"detector_tau_ps", [](Parameters& q, double v) { q.detector_tau_ps = v; }},
        {"detector_offset_mv", [](Parameters& q, double v) { q.detector_offset_mv = v; }},
        {"wclk_delay_ps", [](Parameters& q, double v) { q.wclk_delay_ps = v; }},
    };
    if (numbers.count(key)) {
        numbers.at(key)(p, number());
        return;
    }
    if (key == "strobe_present") p.strobe_present = whole() != 0;
    else if (key == "chatter_seed") p.chatter_seed = static_cast<unsigned>(whole());
    else if (key == "dcc_neutral") p.dcc_neutral = static_cast<int>(whole());
    else if (key == "jitter_seed") p.jitter_seed = static_cast<unsigned>(whole());
    else if (key == "random_seed") p.random_seed = static_cast<unsigned>(whole());
    else if (key == "sampler_offset_mv") {
        // move the offsets already drawn or given by the change of the systematic part
        double change = number() - p.sampler_offset_mv;
        for (int lane = 0; lane < lanes; ++lane) {
            p.offset_even_mv[lane] += change;
            p.offset_odd_mv[lane] += change;
        }
        p.sampler_offset_mv += change;
    } else if (key == "offset_seed") {
        p.offset_seed = static_cast<unsigned>(whole());
        draw_offsets(p);
    } else if (key == "skew_ps") p.skew_ps = parse_list(key, value);
    else if (key == "offset_even_mv") p.offset_even_mv = parse_list(key, value);
    else if (key == "offset_odd_mv") p.offset_odd_mv = parse_list(key, value);
    else if (key == "dsk_rise_table") p.dsk_rise_table = parse_table(key, value);
    else if (key == "dsk_fall_table") p.dsk_fall_table = parse_table(key, value);
    else if (key == "dly_rise_table") p.dly_rise_table = parse_table(key, value);
    else if (key == "dly_fall_table") p.dly_fall_table = parse_table(key, value);
    else if (key == "dcc_duty_table") p.dcc_duty_table = parse_table(key, value);
    else throw meas::Error("unknown parameter '" + key + "'");
}

namespace {

std::string trimmed(const std::string& text) {
    auto first = text.find_first_not_of(" \t\r");
    auto last = text.find_last_not_of(" \t\r");
    return first == std::string::npos ? std::string() : text.substr(first, last - first + 1);
}

// Call EACH with the key, value and comment of every key=value line of the file.
void for_each_parameter(const std::string& path,
                        const std::function<void(const std::string&, const std::string&, const std::string&)>& each) {
    std::ifstream file(path);
    if (!file) throw meas::Error(path + ": cannot read");
    std::string line;
    int number = 0;
    while (meas::next_line(file, line, path)) {
        ++number;
        std::string comment;
        auto hash = line.find('#');
        if (hash != std::string::npos) {
            comment = trimmed(line.substr(hash + 1));
            line.erase(hash);
        }
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        auto equals = line.find('=');
        if (equals == std::string::npos) throw meas::Error(path + ":" + std::to_string(number) + ": no '='");
        std::string key = trimmed(line.substr(0, equals));
        std::string value = trimmed(line.substr(equals + 1));
        if (key.empty() || value.empty()) throw meas::Error(path + ":" + std::to_string(number) + ": empty key or value");
        try {
            each(key, value, comment);
        } catch (const meas::Error& error) {
            throw meas::Error(path + ":" + std::to_string(number) + ": " + error.what());
        }
    }
}

}  // namespace

Parameters read_parameters(const std::string& path) {
    Parameters parameters = nominal();
    for_each_parameter(path, [&](const std::string& key, const std::string& value, const std::string&) {
        set_parameter(parameters, key, value);
    });
    return parameters;
}

std::map<std::string, std::string> read_parameter_notes(const std::string& path) {
    std::map<std::string, std::string> notes;
    for_each_parameter(path, [&](const std::string& key, const std::string&, const std::string& comment) {
        notes[key] = comment;
    });
    return notes;
}

}  // namespace model
