// Bit streams
#include "bits.hpp"

#include "error.hpp"
#include "lines.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <limits>

namespace meas {

Bits read_bits_file(const std::string& path, std::vector<Bits>* bursts) {
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot open");

    Bits bits;
    std::string line;
    size_t line_number = 0;
    while (next_line(file, line, path)) {
        ++line_number;
        Bits burst;
        for (char c : line) {
            if (c == '0' || c == '1')
                burst.push_back(c - '0');
            else if (!std::isspace(static_cast<unsigned char>(c)))
                throw Error(path + ":" + std::to_string(line_number) + ": '" + std::string(1, c) + "' is not a bit");
        }
        if (burst.empty()) continue;
        bits.insert(bits.end(), burst.begin(), burst.end());
        if (bursts) bursts->push_back(burst);
    }
    if (bits.empty()) throw Error(path + ": no bits");
    return bits;
}

std::string bits_text(const Bits& bits) {
    std::string text;
    for (int bit : bits) text += bit ? '1' : '0';
    return text;
}

std::vector<double> sampling_edges(const Waveform& clock, double level, Window window) {
    return crossing_times(crossings(clock, level), window, Edge::fall);
}

Bits sample_words(const Waveform& clock, const std::vector<Waveform>& data, double level, Window window) {
    Bits bits;
    for (double t : sampling_edges(clock, level, window))
        for (const Waveform& line : data) bits.push_back(line.at(t) >= level ? 1 : 0);
    return bits;
}

std::vector<Bits> sample_bursts(const Waveform& clock, const std::vector<Waveform>& data, double level,
                                Window window) {
    auto edges = sampling_edges(clock, level, window);
    std::vector<Bits> bursts;
    if (edges.empty()) return bursts;

    // Find the normal edge spacing
    std::vector<double> spacing;
    for (size_t k = 1; k < edges.size(); ++k) spacing.push_back(edges[k] - edges[k - 1]);
    double limit = std::numeric_limits<double>::infinity();
    if (!spacing.empty()) {
        std::nth_element(spacing.begin(), spacing.begin() + spacing.size() / 2, spacing.end());
        limit = 1.5 * spacing[spacing.size() / 2];
    }

    bursts.emplace_back();
    for (size_t k = 0; k < edges.size(); ++k) {
        if (k > 0 && edges[k] - edges[k - 1] > limit) bursts.emplace_back();
        for (const Waveform& line : data) bursts.back().push_back(line.at(edges[k]) >= level ? 1 : 0);
    }
    return bursts;
}

Comparison compare_bits(const Bits& received, const Bits& sent, long slip) {
    Comparison result;
    result.slip = slip;
    for (long i = 0; i < static_cast<long>(received.size()); ++i) {
        long j = i + slip;
        if (j < 0 || j >= static_cast<long>(sent.size())) continue;
        ++result.bits;
        if (received[i] != sent[j]) {
            if (result.first_error < 0) result.first_error = i;
            ++result.errors;
        }
    }
    return result;
}

Comparison search_slip(const Bits& received, const Bits& sent) {
    long first = 0, last = 0;
    if (sent.size() >= received.size())
        last = static_cast<long>(sent.size() - received.size());
    else
        first = -static_cast<long>(received.size() - sent.size());

    Comparison best;
    best.errors = -1;
    for (long slip = first; slip <= last; ++slip) {
        Comparison trial = compare_bits(received, sent, slip);
        if (best.errors < 0 || trial.errors < best.errors) best = trial;
    }
    return best;
}

Comparison compare_bursts(const std::vector<Bits>& received, const std::vector<Bits>& sent, long slip) {
    if (received.size() != sent.size())
        throw Error(std::to_string(received.size()) + " bursts received, " + std::to_string(sent.size()) + " sent");

    Comparison total;
    total.slip = slip;
    long offset = 0;
    for (size_t b = 0; b < received.size(); ++b) {
        Comparison part = compare_bits(received[b], sent[b], slip);
        if (total.first_error < 0 && part.first_error >= 0) total.first_error = offset + part.first_error;
        total.errors += part.errors;
        total.bits += part.bits;
        offset += static_cast<long>(received[b].size());
    }
    return total;
}

Comparison search_burst_slip(const std::vector<Bits>& received, const std::vector<Bits>& sent) {
    if (received.size() != sent.size())
        throw Error(std::to_string(received.size()) + " bursts received, " + std::to_string(sent.size()) + " sent");

    // Cover every burst's range of full overlaps
    long first = 0, last = 0;
    for (size_t b = 0; b < received.size(); ++b) {
        long spare = static_cast<long>(sent[b].size()) - static_cast<long>(received[b].size());
        first = std::min(first, spare);
        last = std::max(last, spare);
    }

    // Prefer fewer errors, then more bits compared
    Comparison best;
    best.errors = -1;
    for (long slip = first; slip <= last; ++slip) {
        Comparison trial = compare_bursts(received, sent, slip);
        if (trial.bits == 0) continue;
        if (best.errors < 0 || trial.errors < best.errors || (trial.errors == best.errors && trial.bits > best.bits))
            best = trial;
    }
    if (best.errors < 0) best = compare_bursts(received, sent, 0);
    return best;
}

std::vector<Bits> take_every(const std::vector<Bits>& sent, long first, long every, long* slip) {
    if (every < 1) throw Error("--every must be at least 1");
    long phase = ((first % every) + every) % every;
    *slip = (first - phase) / every;
    std::vector<Bits> taken;
    for (const Bits& burst : sent) {
        Bits bits;
        for (size_t j = static_cast<size_t>(phase); j < burst.size(); j += static_cast<size_t>(every)) bits.push_back(burst[j]);
        taken.push_back(bits);
    }
    return taken;
}

}  // namespace meas
