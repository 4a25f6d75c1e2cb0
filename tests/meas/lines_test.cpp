// Cut and garbled file tests
#include "check.hpp"

#include "meas/error.hpp"
#include "meas/rows.hpp"
#include "meas/table.hpp"

#include <cmath>
#include <fstream>
#include <string>
#include <vector>

namespace {

std::string write_file(const std::string& name, const std::string& text) {
    std::string path = check::scratch_dir() + "/" + name;
    std::ofstream(path) << text;
    return path;
}

std::vector<double> second_column(const std::string& path) {
    std::vector<double> values;
    meas::for_each_row(path, 2, "code delay_ps", [&](const auto& fields, const std::string&) {
        values.push_back(std::stod(fields[1]));
    });
    return values;
}

}  // namespace

TEST(rows_read_a_whole_file) {
    auto values = second_column(write_file("rows_whole.txt", "# code delay_ps\n0 100\n1 110\n2 125\n"));
    EXPECT(values.size() == 3);
    EXPECT_NEAR(values.back(), 125, 1e-9);
}

TEST(rows_refuse_a_cut_last_line) {
    EXPECT_ERROR(second_column(write_file("rows_cut.txt", "# code delay_ps\n0 100\n1 110\n2 12")));
}

TEST(table_reads_the_last_row_once_it_has_its_newline) {
    std::string whole = " time v(ck)\n 0 0.0\n 1e-11 0.7\n 2e-11 7.000000e-01\n";
    auto wave = meas::read_column(write_file("table_whole.txt", whole), "v(ck)");
    EXPECT(wave.value.size() == 3);
    EXPECT_NEAR(wave.value.back(), 0.7, 1e-12);
}

TEST(table_refuses_a_row_cut_inside_its_last_number) {
    // 7.000000e-0 parses as 7 V, so only the missing newline shows the cut
    EXPECT_ERROR(meas::read_column(write_file("table_cut.txt", " time v(ck)\n 0 0.0\n 1e-11 0.7\n 2e-11 7.000000e-0"), "v(ck)"));
}

TEST(table_refuses_a_number_with_trailing_characters) {
    EXPECT_ERROR(meas::read_column(write_file("table_trailing.txt", " time v(ck)\n 0 0.0\n 1e-11 0.7V\n 2e-11 0.0\n"), "v(ck)"));
    EXPECT_ERROR(meas::read_column(write_file("table_exponent.txt", " time v(ck)\n 0 0.0\n 1e-11 7e-\n 2e-11 0.0\n"), "v(ck)"));
}
