// ngspice wrdata tables
#include "table.hpp"

#include "error.hpp"
#include "lines.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {

namespace {

std::string lowered(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string without_voltage(const std::string& name) {
    std::string low = lowered(name);
    if (low.size() > 3 && low.compare(0, 2, "v(") == 0 && low.back() == ')') return low.substr(2, low.size() - 3);
    return low;
}

std::vector<std::string> split(const std::string& line) {
    std::vector<std::string> tokens;
    std::istringstream stream(line);
    std::string token;
    while (stream >> token) tokens.push_back(token);
    return tokens;
}

size_t find_column(const std::vector<std::string>& header, const std::string& name, const std::string& path) {
    for (size_t i = 0; i < header.size(); ++i)
        if (header[i] == name) return i;
    for (size_t i = 0; i < header.size(); ++i)
        if (lowered(header[i]) == lowered(name)) return i;
    for (size_t i = 0; i < header.size(); ++i)
        if (without_voltage(header[i]) == without_voltage(name)) return i;

    std::string known;
    for (size_t i = 1; i < header.size() && i < 12; ++i) known += (known.empty() ? "" : ", ") + header[i];
    if (header.size() > 12) known += ", ...";
    throw Error(path + ": no column '" + name + "' (columns: " + known + ")");
}

}  // namespace

std::vector<Waveform> read_columns(const std::string& path, const std::vector<std::string>& names) {
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot open");

    // Find the header
    std::string line;
    std::vector<std::string> header;
    size_t line_number = 0;
    while (header.empty() && next_line(file, line, path)) {
        ++line_number;
        header = split(line);
    }
    if (header.empty()) throw Error(path + ": empty file");
    if (lowered(header[0]) != "time")
        throw Error(path + ": first column is '" + header[0] + "', not time (write it with wr_singlescale and wr_vecnames)");

    std::vector<size_t> index;
    for (const std::string& name : names) index.push_back(find_column(header, name, path));

    std::vector<Waveform> out(names.size());
    for (size_t k = 0; k < names.size(); ++k) out[k].name = header[index[k]];

    // Read the rows
    std::vector<double> row(header.size());
    double last_time = 0.0;
    bool first_row = true;
    while (next_line(file, line, path)) {
        ++line_number;
        const char* cursor = line.c_str();
        size_t count = 0;
        while (true) {
            while (std::isspace(static_cast<unsigned char>(*cursor))) ++cursor;
            if (*cursor == '\0') break;
            char* end = nullptr;
            errno = 0;
            double value = std::strtod(cursor, &end);
            bool separated = end != cursor && (*end == '\0' || std::isspace(static_cast<unsigned char>(*end)));
            if (!separated || errno == ERANGE || !std::isfinite(value) || count == header.size())
                throw Error(path + ":" + std::to_string(line_number) + ": cannot read the row");
            row[count++] = value;
            cursor = end;
        }
        if (count == 0) continue;
        if (count != header.size())
            throw Error(path + ":" + std::to_string(line_number) + ": " + std::to_string(count) + " values for " +
                        std::to_string(header.size()) + " columns");

        if (!first_row && row[0] <= last_time)
            throw Error(path + ":" + std::to_string(line_number) + ": time does not increase");
        last_time = row[0];
        first_row = false;

        for (size_t k = 0; k < names.size(); ++k) {
            out[k].time.push_back(row[0]);
            out[k].value.push_back(row[index[k]]);
        }
    }
    if (first_row) throw Error(path + ": no rows");
    return out;
}

Waveform read_column(const std::string& path, const std::string& name) {
    return read_columns(path, {name}).front();
}

}  // namespace meas
