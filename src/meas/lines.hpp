// Lines of a text file
#pragma once

#include "error.hpp"

#include <istream>
#include <string>

namespace meas {

// Read the next line of a file, false at its end. A last line without its newline is refused,
// because ngspice and the benches end every line they write, so such a line is a file cut while
// it was written (7.000000e-0 read as 7), not a short row.
inline bool next_line(std::istream& in, std::string& line, const std::string& path) {
    if (!std::getline(in, line)) return false;
    if (in.eof()) throw Error(path + ": the last line has no newline, so the file is cut");
    return true;
}

}  // namespace meas
