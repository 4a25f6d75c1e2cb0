// SPICE subcircuit flattening
#pragma once

#include <map>
#include <string>
#include <vector>

namespace meas {

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::vector<std::pair<std::string, std::string>> params;
    std::vector<std::vector<std::string>> elements;
};

// Subcircuit definitions read from one or more netlists. Lines outside a
// definition are ignored. Names are kept in lower case, as ngspice reads them.
class Netlist {
public:
    void read(const std::string& path);
    void read_text(const std::string& text, const std::string& origin);
    const Subckt& subckt(const std::string& name) const;
    bool has(const std::string& name) const;

private:
    std::map<std::string, Subckt> subckts_;
};

// One element of a flattened subcircuit. path is the element's instance path
// below the top cell (xrx.ninpp); fins is set for transistors only.
struct FlatElement {
    std::string path;
    std::vector<std::string> tokens;
    bool transistor = false;
    double fins = 0;
};

// Expand every instance below the top subcircuit. Internal nodes get their
// instance path as a prefix (xrx.gate), ports keep the names of the top cell.
// Transistors are N elements whose model is one of the given names.
std::vector<FlatElement> flatten(const Netlist& netlist, const std::string& top,
                                 const std::vector<std::string>& transistor_models);

// Split one logical line into tokens, keeping {..} and (..) groups whole and
// joining `name = value` into `name=value`.
std::vector<std::string> tokenize(const std::string& line, const std::string& origin);

// Evaluate a number or a {..} expression of numbers, + - * / and parentheses.
double evaluate(const std::string& text, const std::string& what);

}  // namespace meas
