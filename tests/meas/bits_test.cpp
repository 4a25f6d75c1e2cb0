// Bit stream tests
#include "check.hpp"

#include "meas/bits.hpp"
#include "meas/error.hpp"
#include "meas/prbs.hpp"

#include <cmath>
#include <fstream>

namespace {

const double word = 666.667e-12;
const double step = 1e-12;

// Four data lines holding one nibble a word, and a word clock that falls in
// the middle of each word.
std::vector<meas::Waveform> demux_outputs(const meas::Bits& stream) {
    long words = static_cast<long>(stream.size() / 4);
    double stop = (words + 1) * word;
    std::vector<meas::Waveform> out;
    out.push_back(check::sample("wclk", stop, step, [&](double t) {
        double phase = std::fmod(t, word) / word;
        return (t < words * word && phase < 0.5) ? 0.7 : 0.0;
    }));
    for (int line = 0; line < 4; ++line) {
        out.push_back(check::sample("q" + std::to_string(line), stop, step, [&](double t) {
            long k = std::min(words - 1, static_cast<long>(t / word));
            return stream[4 * k + line] ? 0.7 : 0.0;
        }));
    }
    return out;
}

}  // namespace

TEST(bits_of_a_clean_stream) {
    auto sent = meas::Prbs7(0x11).take(64);
    auto lines = demux_outputs(sent);
    std::vector<meas::Waveform> data(lines.begin() + 1, lines.end());
    auto received = meas::sample_words(lines[0], data, 0.35, meas::Window{});
    EXPECT(received == sent);
    auto result = meas::compare_bits(received, sent, 0);
    EXPECT(result.errors == 0);
    EXPECT(result.bits == 64);
}

TEST(bits_one_flipped_bit_is_one_error) {
    auto sent = meas::Prbs7(0x11).take(64);
    auto flipped = sent;
    flipped[37] ^= 1;
    auto lines = demux_outputs(flipped);
    std::vector<meas::Waveform> data(lines.begin() + 1, lines.end());
    auto received = meas::sample_words(lines[0], data, 0.35, meas::Window{});
    auto result = meas::compare_bits(received, sent, 0);
    EXPECT(result.errors == 1);
    EXPECT(result.first_error == 37);
    EXPECT(result.bits == 64);
}

TEST(bits_nibble_order_matters) {
    // Swapping q1 and q2 must show up as errors
    auto sent = meas::Prbs7(0x11).take(64);
    auto lines = demux_outputs(sent);
    std::vector<meas::Waveform> data = {lines[1], lines[3], lines[2], lines[4]};
    auto received = meas::sample_words(lines[0], data, 0.35, meas::Window{});
    EXPECT(meas::compare_bits(received, sent, 0).errors > 0);
}

TEST(bits_slip_and_search) {
    auto sent = meas::Prbs7(0x2a).take(120);
    meas::Bits received(sent.begin() + 12, sent.begin() + 76);
    EXPECT(meas::compare_bits(received, sent, 12).errors == 0);
    EXPECT(meas::compare_bits(received, sent, 11).errors > 0);

    auto found = meas::search_slip(received, sent);
    EXPECT(found.slip == 12);
    EXPECT(found.errors == 0);
    EXPECT(found.bits == 64);

    // Received junk ahead of the data needs a negative slip
    meas::Bits padded = {1, 0, 1, 1, 0, 0, 1, 0};
    padded.insert(padded.end(), sent.begin(), sent.begin() + 40);
    meas::Bits short_sent(sent.begin(), sent.begin() + 40);
    found = meas::search_slip(padded, short_sent);
    EXPECT(found.slip == -8);
    EXPECT(found.errors == 0);
    EXPECT(found.bits == 40);
}

TEST(bits_file_ignores_whitespace) {
    std::string path = check::scratch_dir() + "/sent.bits";
    std::ofstream(path) << "0110 1\n\n  001\n";
    std::vector<meas::Bits> bursts;
    auto bits = meas::read_bits_file(path, &bursts);
    EXPECT(meas::bits_text(bits) == "01101001");
    EXPECT(bursts.size() == 2);

    std::ofstream(path) << "01x0\n";
    EXPECT_ERROR(meas::read_bits_file(path));
}

TEST(bits_bursts_share_one_slip) {
    // Each received burst carries 8 preamble zeros, 16 data bits and 4 postamble zeros
    auto stream = meas::Prbs7(0x5b).take(32);
    std::vector<meas::Bits> sent = {meas::Bits(stream.begin(), stream.begin() + 16),
                                    meas::Bits(stream.begin() + 16, stream.end())};
    std::vector<meas::Bits> received;
    for (const auto& burst : sent) {
        meas::Bits framed(8, 0);
        framed.insert(framed.end(), burst.begin(), burst.end());
        framed.insert(framed.end(), 4, 0);
        received.push_back(framed);
    }

    auto result = meas::compare_bursts(received, sent, -8);
    EXPECT(result.errors == 0);
    EXPECT(result.bits == 32);
    auto found = meas::search_burst_slip(received, sent);
    EXPECT(found.slip == -8);
    EXPECT(found.errors == 0);
    EXPECT(found.bits == 32);

    // A lost last nibble shows as fewer bits
    received[1].resize(20);
    EXPECT(meas::compare_bursts(received, sent, -8).bits == 28);

    received.pop_back();
    EXPECT_ERROR(meas::compare_bursts(received, sent, -8));
}

TEST(bits_split_at_a_clock_pause) {
    // Six words, a pause of three words, then four words
    auto clock = check::sample("wclk", 14 * word, step, [&](double t) {
        long k = static_cast<long>(t / word);
        bool running = k < 6 || (k >= 9 && k < 13);
        return (running && std::fmod(t, word) < word / 2) ? 0.7 : 0.0;
    });
    auto data = check::sample("q", 14 * word, step, [&](double t) { return static_cast<long>(t / word) % 2 ? 0.7 : 0.0; });
    auto bursts = meas::sample_bursts(clock, {data}, 0.35, meas::Window{});
    EXPECT(bursts.size() == 2);
    EXPECT(meas::bits_text(bursts[0]) == "010101");
    EXPECT(meas::bits_text(bursts[1]) == "1010");
}

TEST(take_every_splits_a_bank) {
    // Even sampler from bit -2, odd sampler from bit 1
    std::vector<meas::Bits> sent = {{0, 1, 1, 0, 1, 0, 0, 1}, {1, 1, 0, 0, 1, 0, 1, 1}};
    long slip = 0;
    auto even = meas::take_every(sent, -2, 2, &slip);
    EXPECT(slip == -1);
    EXPECT(even[0] == meas::Bits({0, 1, 1, 0}));
    EXPECT(even[1] == meas::Bits({1, 0, 1, 1}));
    auto odd = meas::take_every(sent, 1, 2, &slip);
    EXPECT(slip == 0);
    EXPECT(odd[0] == meas::Bits({1, 0, 0, 1}));

    // Received from bit -2: the first bit lies before the data and is not compared
    std::vector<meas::Bits> received = {{1, 0, 1, 1, 0}, {0, 1, 0, 1, 1}};
    auto even_again = meas::take_every(sent, -2, 2, &slip);
    auto result = meas::compare_bursts(received, even_again, slip);
    EXPECT(result.bits == 8);
    EXPECT(result.errors == 0);
    received[1][3] = 0;
    EXPECT(meas::compare_bursts(received, even_again, slip).errors == 1);
    EXPECT_ERROR(meas::take_every(sent, 0, 0, &slip));
}
