// Rows of a whitespace table file
#pragma once

#include "error.hpp"
#include "lines.hpp"

#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace meas {

// Call row(fields, where) for every data line of a table file, where is the file and line for
// messages. Blank lines and lines that start with # are skipped, and a line with another field
// count than count is an error that names the expected layout.
template <typename Row>
void for_each_row(const std::string& path, size_t count, const std::string& layout, Row row) {
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot open");
    std::string line;
    size_t line_number = 0;
    while (next_line(file, line, path)) {
        ++line_number;
        std::istringstream stream(line);
        std::vector<std::string> fields;
        std::string field;
        while (stream >> field) fields.push_back(field);
        if (fields.empty() || fields[0][0] == '#') continue;
        std::string where = path + ":" + std::to_string(line_number);
        if (fields.size() != count) throw Error(where + ": expected '" + layout + "'");
        row(fields, where);
    }
}

}  // namespace meas
