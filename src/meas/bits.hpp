// Bit streams
#pragma once

#include "waveform.hpp"

#include <string>
#include <vector>

namespace meas {

using Bits = std::vector<int>;

// One 0/1 character a bit, whitespace ignored. Each non-empty line is also
// kept as one burst.
Bits read_bits_file(const std::string& path, std::vector<Bits>* bursts = nullptr);

std::string bits_text(const Bits& bits);

// Sample the data waveforms at every falling clock crossing in the window and
// join them in data order, nibble after nibble.
Bits sample_words(const Waveform& clock, const std::vector<Waveform>& data, double level, Window window);

std::vector<double> sampling_edges(const Waveform& clock, double level, Window window);

// As sample_words, with a new burst wherever the clock pauses for more than
// 1.5 times its median edge spacing.
std::vector<Bits> sample_bursts(const Waveform& clock, const std::vector<Waveform>& data, double level,
                                Window window);

struct Comparison {
    long errors = 0;
    long bits = 0;
    long slip = 0;
    long first_error = -1;  // received index of the first error
};

// Received bit i is compared with sent bit i + slip where both exist.
Comparison compare_bits(const Bits& received, const Bits& sent, long slip);

// Try every slip at which the shorter stream lies wholly inside the longer one.
Comparison search_slip(const Bits& received, const Bits& sent);

// Burst by burst, all at one slip. The burst counts must agree.
Comparison compare_bursts(const std::vector<Bits>& received, const std::vector<Bits>& sent, long slip);
Comparison search_burst_slip(const std::vector<Bits>& received, const std::vector<Bits>& sent);

// The bits one sampler of a bank of `every` takes, when its received bit i of
// each burst is sent bit first + every * i of that burst (first may be
// negative, for bits taken before the data). Returns each burst's bits
// first mod every, first mod every + every, ... and sets slip to match.
std::vector<Bits> take_every(const std::vector<Bits>& sent, long first, long every, long* slip);

}  // namespace meas
