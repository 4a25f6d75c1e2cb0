// PRBS7 tests
#include "check.hpp"

#include "meas/bits.hpp"
#include "meas/error.hpp"
#include "meas/prbs.hpp"

TEST(prbs7_first_bits) {
    EXPECT(meas::bits_text(meas::Prbs7(0x7f).take(16)) == "0000001000001100");
    EXPECT(meas::bits_text(meas::Prbs7(0x01).take(8)) == "00000110");
}

TEST(prbs7_period_is_127) {
    for (unsigned seed : {0x01u, 0x35u, 0x7fu}) {
        auto bits = meas::Prbs7(seed).take(400);
        for (size_t k = 0; k + 127 < bits.size(); ++k) EXPECT(bits[k] == bits[k + 127]);

        // No shorter period, and 64 ones against 63 zeros
        for (size_t shift = 1; shift < 127; ++shift) {
            bool same = true;
            for (size_t k = 0; k < 127 && same; ++k) same = bits[k] == bits[k + shift];
            EXPECT(!same);
        }
        int ones = 0;
        for (size_t k = 0; k < 127; ++k) ones += bits[k];
        EXPECT(ones == 64);
    }
}

TEST(prbs7_refuses_a_zero_seed) {
    EXPECT_ERROR(meas::Prbs7(0));
    EXPECT_ERROR(meas::Prbs7(128));
}

TEST(line_seeds_of_a_byte_read) {
    EXPECT(meas::line_seed(0x37, 0) == 55);
    EXPECT(meas::line_seed(0x37, 5) == 8);
    EXPECT(meas::line_seed(0, 7) == 112);
    EXPECT(meas::line_seed(127, 0) == 127);
    EXPECT(meas::line_seed(0x68, -1) == 18);
    EXPECT(meas::line_seed(0x68, 8) == 60);
    EXPECT(meas::bits_text(meas::Prbs7(meas::line_seed(0x37, 5)).take(24)) == "001100001010001111001000");
    EXPECT(meas::bits_text(meas::Prbs7(meas::line_seed(127, 1)).take(24)) == "011000010100011110010001");
    EXPECT_ERROR(meas::line_seed(128, 0));
    EXPECT_ERROR(meas::line_seed(1, 9));
}

TEST(line_seeds_differ_within_every_read) {
    for (unsigned seed = 0; seed < 128; ++seed) {
        for (int a = -1; a <= 8; ++a)
            for (int b = a + 1; b <= 8; ++b) EXPECT(meas::line_seed(seed, a) != meas::line_seed(seed, b));
    }
}
