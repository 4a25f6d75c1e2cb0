// Bit streams
#include "bits.hpp"

#include "error.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>

namespace meas {

Bits read_bits_file(const std::string& path, std::vector<Bits>* bursts) {
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot open");

    Bits bits;
    std::string line;
    size_t line_number = 0;
    while (std::getline(file, line)) {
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

}  // namespace meas
