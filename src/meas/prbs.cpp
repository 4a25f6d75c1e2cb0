// PRBS7 generator
#include "prbs.hpp"

#include "error.hpp"

#include <string>

namespace meas {

Prbs7::Prbs7(unsigned seed) : state_(seed) {
    if (seed == 0 || seed > 0x7f) throw Error("PRBS7 seed must be 1 to 127, not " + std::to_string(seed));
}

int Prbs7::next() {
    unsigned bit = ((state_ >> 6) ^ (state_ >> 5)) & 1u;
    state_ = ((state_ << 1) | bit) & 0x7fu;
    return static_cast<int>(bit);
}

std::vector<int> Prbs7::take(long count) {
    std::vector<int> bits;
    bits.reserve(count > 0 ? static_cast<size_t>(count) : 0);
    for (long k = 0; k < count; ++k) bits.push_back(next());
    return bits;
}

unsigned line_seed(unsigned read_seed, int line) {
    if (read_seed > 0x7f) throw Error("a read seed must be 0 to 127, not " + std::to_string(read_seed));
    if (line < -1 || line > 8) throw Error("a byte has lines -1 to 8, not " + std::to_string(line));
    unsigned seed = read_seed == 0 ? 0x7f : read_seed;
    unsigned offset = line == -1 ? 41 : line == 8 ? 83 : 16 * static_cast<unsigned>(line);
    return (seed - 1 + offset) % 127 + 1;
}

}  // namespace meas
