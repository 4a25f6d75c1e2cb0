// Stimulus read back for a replay
#include "replay.hpp"

#include "error.hpp"
#include "netlist.hpp"
#include "number.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>

namespace meas {

namespace {

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// Replace the word vdd by its value inside a {..} level
std::string with_supply(const std::string& token, double vdd) {
    std::string out, word;
    std::ostringstream value;
    value.precision(12);
    value << vdd;
    auto flush = [&]() {
        out += lower(word) == "vdd" ? value.str() : word;
        word.clear();
    };
    for (char c : token) {
        if (std::isalnum(static_cast<unsigned char>(c)) || c == '_') {
            word += c;
        } else {
            flush();
            out += c;
        }
    }
    flush();
    return out;
}

}  // namespace

std::vector<PwlPoint> read_pwl(const std::string& text, const std::string& name, double vdd,
                               const std::string& origin) {
    // join the source's line with its continuation lines
    std::istringstream in(text);
    std::string line, joined;
    bool inside = false, found = false;
    while (std::getline(in, line)) {
        size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos) continue;
        if (line[first] == '+' && inside) {
            joined += " " + line.substr(first + 1);
            continue;
        }
        inside = false;
        std::istringstream fields(line);
        std::string head;
        fields >> head;
        if (lower(head) == lower(name)) {
            if (found) throw Error(origin + ": source " + name + " is defined twice");
            found = inside = true;
            joined = line;
        }
    }
    if (!found) throw Error(origin + ": no source " + name);

    // points between PWL( and its closing parenthesis
    std::string upper = lower(joined);
    size_t open = upper.find("pwl(");
    size_t close = joined.rfind(')');
    if (open == std::string::npos || close == std::string::npos || close < open)
        throw Error(origin + ": source " + name + " is not a PWL source");
    auto tokens = tokenize(joined.substr(open + 4, close - open - 4), origin);
    if (tokens.size() < 2 || tokens.size() % 2 != 0)
        throw Error(origin + ": source " + name + " has an odd number of PWL values");
    std::vector<PwlPoint> points;
    for (size_t k = 0; k < tokens.size(); k += 2) {
        PwlPoint point;
        point.time = parse_number(tokens[k], name + " time");
        point.value = evaluate(with_supply(tokens[k + 1], vdd), name + " level");
        if (!points.empty() && point.time < points.back().time)
            throw Error(origin + ": source " + name + " goes back in time at " + tokens[k]);
        points.push_back(point);
    }
    return points;
}

std::vector<PwlPoint> read_pwl_file(const std::string& path, const std::string& name, double vdd) {
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot read");
    std::stringstream text;
    text << file.rdbuf();
    return read_pwl(text.str(), name, vdd, path);
}

Bits pwl_bits(const std::vector<PwlPoint>& points, double origin, double ui, long count, double threshold,
              double tolerance) {
    if (points.empty()) throw Error("a PWL source without points");
    if (!(ui > 0) || count < 1) throw Error("a UI grid needs a positive UI and one bit at least");
    if (points.front().time > origin + 0.5 * ui) throw Error("a PWL source starts after its UI grid");

    // check every crossing against the UI boundaries
    for (size_t k = 1; k < points.size(); ++k) {
        double a = points[k - 1].value - threshold, b = points[k].value - threshold;
        if ((a > 0) == (b > 0)) continue;
        double time = points[k - 1].time + (points[k].time - points[k - 1].time) * a / (a - b);
        double position = (time - origin) / ui;
        if (position < 0) throw Error("a PWL edge at " + format_figure(time * 1e12) + " ps comes before the UI grid");
        if (std::fabs(position - std::round(position)) * ui > tolerance)
            throw Error("a PWL edge at " + format_figure(time * 1e12) + " ps lies " +
                        format_figure((position - std::round(position)) * ui * 1e12) + " ps off the UI grid");
    }

    // sample the middle of each UI
    Bits bits;
    size_t k = 0;
    for (long j = 0; j < count; ++j) {
        double t = origin + (static_cast<double>(j) + 0.5) * ui;
        while (k + 1 < points.size() && points[k + 1].time <= t) ++k;
        double v = points[k].value;
        if (k + 1 < points.size() && points[k].time <= t) {
            double span = points[k + 1].time - points[k].time;
            if (span > 0) v += (points[k + 1].value - v) * (t - points[k].time) / span;
        }
        bits.push_back(v > threshold ? 1 : 0);
    }
    return bits;
}

double agreement_pct(double model, double schematic) {
    if (!std::isfinite(model) || !std::isfinite(schematic)) throw Error("an agreement needs two finite figures");
    if (!(schematic > 0)) throw Error("an agreement needs a positive transistor figure");
    return 100 * std::fabs(model - schematic) / schematic;
}

}  // namespace meas
