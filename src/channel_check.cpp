// Channel ladder check

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace {

// Tolerances against the exact line
const double through_tolerance = 0.03;   // share of the reference peak
const double coupled_tolerance = 0.03;   // share of the reference peak
const double peak_tolerance = 2e-12;     // s
const double loss_tolerance = 0.1;       // dB
const double delay_tolerance = 2e-12;    // s
const double nyquist = 6e9;

const double pi = 3.14159265358979323846;

struct Table {
    std::vector<std::vector<double>> rows;
};

// Read whitespace-separated numbers, exactly `columns` a line. Lines that
// start with '#' are comments and blank lines are skipped.
Table read_table(const std::string& path, size_t columns) {
    std::ifstream in(path);
    if (!in) {
        std::cerr << "channel_check: cannot open " << path << "\n";
        std::exit(2);
    }
    Table table;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#')
            continue;
        std::istringstream fields(line);
        std::vector<double> row;
        std::string field;
        while (fields >> field) {
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end != '\0' || !std::isfinite(value)) {
                std::cerr << "channel_check: " << path << ":" << number << ": cannot parse '" << field << "'\n";
                std::exit(2);
            }
            row.push_back(value);
        }
        if (row.size() != columns) {
            std::cerr << "channel_check: " << path << ":" << number << ": " << row.size() << " columns, expected "
                      << columns << "\n";
            std::exit(2);
        }
        if (!table.rows.empty() && row[0] <= table.rows.back()[0]) {
            std::cerr << "channel_check: " << path << ":" << number << ": abscissa does not increase\n";
            std::exit(2);
        }
        table.rows.push_back(row);
    }
    if (table.rows.size() < 2) {
        std::cerr << "channel_check: " << path << ": no data\n";
        std::exit(2);
    }
    return table;
}

// Linear interpolation of column `column` at x, or NAN outside the table
double sample(const Table& table, size_t column, double x) {
    const auto& rows = table.rows;
    if (x < rows.front()[0] || x > rows.back()[0])
        return NAN;
    size_t low = 0, high = rows.size() - 1;
    while (high - low > 1) {
        size_t middle = (low + high) / 2;
        if (rows[middle][0] <= x)
            low = middle;
        else
            high = middle;
    }
    double span = rows[high][0] - rows[low][0];
    double weight = (x - rows[low][0]) / span;
    return rows[low][column] + weight * (rows[high][column] - rows[low][column]);
}

// Largest value of a column, and its time as the midpoint of the two
// crossings of 90 % of that value. A flat-topped pulse has no sharp maximum,
// so the crossings give a steadier time than the top sample.
struct Peak {
    double value = 0;
    double time = NAN;
};

Peak find_peak(const Table& table, size_t column) {
    const auto& rows = table.rows;
    size_t top = 0;
    for (size_t i = 1; i < rows.size(); ++i)
        if (rows[i][column] > rows[top][column])
            top = i;
    Peak peak{rows[top][column], NAN};
    double level = 0.9 * peak.value;
    size_t rise = top, fall = top;
    while (rise > 0 && rows[rise][column] >= level)
        --rise;
    while (fall + 1 < rows.size() && rows[fall][column] >= level)
        ++fall;
    if (rows[rise][column] >= level || rows[fall][column] >= level)
        return peak;
    auto cross = [&](size_t below, size_t above) {
        double weight = (level - rows[below][column]) / (rows[above][column] - rows[below][column]);
        return rows[below][0] + weight * (rows[above][0] - rows[below][0]);
    };
    peak.time = (cross(rise, rise + 1) + cross(fall, fall - 1)) / 2;
    return peak;
}

void figure(const std::string& name, double value) {
    std::cout << name << " = " << value << "\n";
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 6) {
        std::cerr << "usage: channel_check REFERENCE TRAN AC LOSS_DB DELAY_PS\n";
        return 2;
    }
    char* end = nullptr;
    double loss_target = std::strtod(argv[4], &end);
    if (*end != '\0' || end == argv[4]) {
        std::cerr << "channel_check: bad loss " << argv[4] << "\n";
        return 2;
    }
    double delay_target = std::strtod(argv[5], &end) * 1e-12;
    if (*end != '\0' || end == argv[5]) {
        std::cerr << "channel_check: bad delay " << argv[5] << "\n";
        return 2;
    }

    // read reference pulse, transient and AC sweep
    Table reference = read_table(argv[1], 3);
    Table tran = read_table(argv[2], 3);
    Table ac = read_table(argv[3], 5);

    // find the reference peak
    Peak reference_peak = find_peak(reference, 1);
    if (reference_peak.value <= 0 || std::isnan(reference_peak.time)) {
        std::cerr << "channel_check: reference has no positive peak inside its span\n";
        return 2;
    }

    // compare both responses on the reference time grid
    double through_error = 0, coupled_error = 0, coupled_peak = 0;
    size_t compared = 0;
    for (const auto& row : reference.rows) {
        double through = sample(tran, 1, row[0]);
        if (std::isnan(through))
            continue;
        double coupled = sample(tran, 2, row[0]);
        through_error = std::max(through_error, std::fabs(through - row[1]));
        coupled_error = std::max(coupled_error, std::fabs(coupled - row[2]));
        if (std::fabs(coupled) > std::fabs(coupled_peak))
            coupled_peak = coupled;
        ++compared;
    }
    if (compared < reference.rows.size() / 2) {
        std::cerr << "channel_check: transient covers " << compared << " of " << reference.rows.size()
                  << " reference points\n";
        return 2;
    }

    // find the simulated peak
    Peak peak = find_peak(tran, 1);
    if (std::isnan(peak.time)) {
        std::cerr << "channel_check: transient peak not inside its span\n";
        return 2;
    }

    // measure loss, phase delay and crosstalk at 6 GHz
    if (nyquist < ac.rows.front()[0] || nyquist > ac.rows.back()[0]) {
        std::cerr << "channel_check: AC sweep does not reach " << nyquist << " Hz\n";
        return 2;
    }
    double phase = 0, last = 0;
    for (const auto& row : ac.rows) {
        if (row[0] > nyquist)
            break;
        double angle = std::atan2(row[2], row[1]);
        double step = std::remainder(angle - last, 2 * pi);
        phase += step;
        last = angle;
    }
    phase += std::remainder(std::atan2(sample(ac, 2, nyquist), sample(ac, 1, nyquist)) - last, 2 * pi);
    double through_gain = 2 * std::hypot(sample(ac, 1, nyquist), sample(ac, 2, nyquist));
    double fext_gain = 2 * std::hypot(sample(ac, 3, nyquist), sample(ac, 4, nyquist));
    double loss = -20 * std::log10(through_gain);
    double delay = -phase / (2 * pi * nyquist);

    figure("through_error", through_error / reference_peak.value);
    figure("coupled_error", coupled_error / reference_peak.value);
    figure("peak", peak.value);
    figure("peak_reference", reference_peak.value);
    figure("peak_time_ps", peak.time * 1e12);
    figure("peak_shift_ps", (peak.time - reference_peak.time) * 1e12);
    figure("coupled_peak", coupled_peak);
    figure("loss_6g_db", loss);
    figure("delay_6g_ps", delay * 1e12);
    figure("fext_6g_db", 20 * std::log10(fext_gain));

    // judge against the tolerances
    bool pass = true;
    auto judge = [&pass](const char* name, double value, double limit) {
        if (!(std::fabs(value) <= limit)) {
            std::cerr << "channel_check: " << name << " " << value << " outside " << limit << "\n";
            pass = false;
        }
    };
    judge("through_error", through_error / reference_peak.value, through_tolerance);
    judge("coupled_error", coupled_error / reference_peak.value, coupled_tolerance);
    judge("peak_shift", peak.time - reference_peak.time, peak_tolerance);
    judge("loss_error_db", loss - loss_target, loss_tolerance);
    judge("delay_error", delay - delay_target, delay_tolerance);
    return pass ? 0 : 1;
}
