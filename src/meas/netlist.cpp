// SPICE subcircuit flattening
#include "netlist.hpp"

#include "error.hpp"
#include "number.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>

namespace meas {

namespace {

std::string lowered(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool is_name_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

// nodes before the model or subcircuit name, by element letter
int node_count(char letter, const std::vector<std::string>& tokens, const std::string& where) {
    switch (letter) {
        case 'r': case 'c': case 'l': case 'v': case 'i': case 'b': case 'd':
            return 2;
        case 'e': case 'g':
            return 4;
        case 'n':
            return 4;
        case 'x': {
            // the subcircuit name is the last token that is not a parameter
            int last = -1;
            for (size_t k = 1; k < tokens.size(); ++k)
                if (tokens[k].find('=') == std::string::npos) last = static_cast<int>(k);
            if (last < 1) throw Error(where + ": instance without a subcircuit name");
            return last - 1;
        }
        default:
            throw Error(where + ": element '" + tokens[0] + "' is not supported");
    }
}

// replace whole-word parameter names inside {..} by their values
std::string substitute(const std::string& token, const std::map<std::string, std::string>& values) {
    if (values.empty()) return token;
    std::string out;
    int depth = 0;
    size_t k = 0;
    while (k < token.size()) {
        char c = token[k];
        if (c == '{') ++depth;
        if (c == '}') --depth;
        if (depth > 0 && (std::isalpha(static_cast<unsigned char>(c)) || c == '_') &&
            (k == 0 || !is_name_char(token[k - 1]))) {
            size_t end = k;
            while (end < token.size() && is_name_char(token[end])) ++end;
            std::string word = token.substr(k, end - k);
            auto found = values.find(word);
            if (found != values.end()) {
                out += "(" + found->second + ")";
            } else {
                out += word;
            }
            k = end;
            continue;
        }
        out += c;
        ++k;
    }

    // a bare parameter as a whole value: nfin=fins
    size_t equals = out.find('=');
    if (equals != std::string::npos) {
        auto found = values.find(out.substr(equals + 1));
        if (found != values.end()) out = out.substr(0, equals + 1) + "{" + found->second + "}";
    }
    return out;
}

std::string strip_braces(const std::string& value) {
    if (value.size() >= 2 && value.front() == '{' && value.back() == '}') return value.substr(1, value.size() - 2);
    return value;
}

// recursive-descent evaluation of numbers and + - * / ( )
struct Evaluator {
    std::string text, what;
    size_t at = 0;

    void skip() {
        while (at < text.size() && std::isspace(static_cast<unsigned char>(text[at]))) ++at;
    }
    double expression() {
        double value = term();
        for (skip(); at < text.size() && (text[at] == '+' || text[at] == '-'); skip()) {
            char op = text[at++];
            double right = term();
            value = op == '+' ? value + right : value - right;
        }
        return value;
    }
    double term() {
        double value = factor();
        for (skip(); at < text.size() && (text[at] == '*' || text[at] == '/'); skip()) {
            char op = text[at++];
            double right = factor();
            if (op == '/' && right == 0) throw Error(what + ": division by zero in '" + text + "'");
            value = op == '*' ? value * right : value / right;
        }
        return value;
    }
    double factor() {
        skip();
        if (at >= text.size()) throw Error(what + ": '" + text + "' ends early");
        if (text[at] == '-') {
            ++at;
            return -factor();
        }
        if (text[at] == '+') {
            ++at;
            return factor();
        }
        if (text[at] == '(') {
            ++at;
            double value = expression();
            skip();
            if (at >= text.size() || text[at] != ')') throw Error(what + ": unbalanced '(' in '" + text + "'");
            ++at;
            return value;
        }
        size_t start = at;
        while (at < text.size() && (std::isalnum(static_cast<unsigned char>(text[at])) || text[at] == '.' ||
                                    ((text[at] == '+' || text[at] == '-') && at > start &&
                                     (text[at - 1] == 'e' || text[at - 1] == 'E') &&
                                     std::isdigit(static_cast<unsigned char>(text[start])))))
            ++at;
        if (at == start) throw Error(what + ": cannot read '" + text + "'");
        return parse_number(text.substr(start, at - start), what);
    }
};

}  // namespace

std::vector<std::string> tokenize(const std::string& line, const std::string& origin) {
    std::vector<std::string> raw;
    std::string current;
    int braces = 0, parens = 0;
    for (char c : line) {
        if (c == '{') ++braces;
        if (c == '}') --braces;
        if (c == '(') ++parens;
        if (c == ')') --parens;
        if (braces < 0 || parens < 0) throw Error(origin + ": unbalanced brackets in '" + line + "'");
        if (std::isspace(static_cast<unsigned char>(c)) && braces == 0 && parens == 0) {
            if (!current.empty()) raw.push_back(current);
            current.clear();
        } else {
            current += c;
        }
    }
    if (braces != 0 || parens != 0) throw Error(origin + ": unbalanced brackets in '" + line + "'");
    if (!current.empty()) raw.push_back(current);

    // join name = value
    std::vector<std::string> tokens;
    for (size_t k = 0; k < raw.size(); ++k) {
        if (raw[k] == "=" && !tokens.empty() && k + 1 < raw.size()) {
            tokens.back() += "=" + raw[++k];
        } else if (!raw[k].empty() && raw[k].back() == '=' && k + 1 < raw.size()) {
            tokens.push_back(raw[k] + raw[k + 1]);
            ++k;
        } else if (!raw[k].empty() && raw[k].front() == '=' && !tokens.empty()) {
            tokens.back() += raw[k];
        } else {
            tokens.push_back(raw[k]);
        }
    }
    return tokens;
}

double evaluate(const std::string& text, const std::string& what) {
    Evaluator evaluator{strip_braces(text), what};
    double value = evaluator.expression();
    evaluator.skip();
    if (evaluator.at != evaluator.text.size()) throw Error(what + ": cannot read '" + text + "'");
    return value;
}

void Netlist::read(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot open netlist " + path);
    std::stringstream text;
    text << in.rdbuf();
    read_text(text.str(), path);
}

void Netlist::read_text(const std::string& text, const std::string& origin) {
    // join continuation lines and drop comments
    std::vector<std::pair<int, std::string>> lines;
    std::istringstream in(text);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        size_t semicolon = line.find(';');
        if (semicolon != std::string::npos) line.erase(semicolon);
        size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos) continue;
        if (line[first] == '*') continue;
        if (line[first] == '+') {
            if (lines.empty()) throw Error(origin + ":" + std::to_string(number) + ": continuation without a line");
            lines.back().second += " " + line.substr(first + 1);
            continue;
        }
        lines.push_back({number, lowered(line)});
    }

    Subckt* open = nullptr;
    for (const auto& [line_number, body] : lines) {
        std::string where = origin + ":" + std::to_string(line_number);
        std::vector<std::string> tokens = tokenize(body, where);
        if (tokens.empty()) continue;
        const std::string& head = tokens[0];

        if (head == ".subckt") {
            if (open) throw Error(where + ": .subckt inside " + open->name);
            if (tokens.size() < 2) throw Error(where + ": .subckt without a name");
            if (subckts_.count(tokens[1])) throw Error(where + ": subcircuit " + tokens[1] + " defined twice");
            Subckt definition;
            definition.name = tokens[1];
            for (size_t k = 2; k < tokens.size(); ++k) {
                if (tokens[k] == "params:") continue;
                size_t equals = tokens[k].find('=');
                if (equals == std::string::npos) {
                    if (!definition.params.empty()) throw Error(where + ": port after a parameter");
                    definition.ports.push_back(tokens[k]);
                } else {
                    definition.params.push_back({tokens[k].substr(0, equals), tokens[k].substr(equals + 1)});
                }
            }
            open = &(subckts_[definition.name] = definition);
        } else if (head == ".ends") {
            if (!open) throw Error(where + ": .ends without .subckt");
            open = nullptr;
        } else if (open) {
            if (head[0] == '.') throw Error(where + ": " + head + " inside subcircuit " + open->name + " is not supported");
            open->elements.push_back(tokens);
        }
    }
    if (open) throw Error(origin + ": subcircuit " + open->name + " has no .ends");
}

bool Netlist::has(const std::string& name) const { return subckts_.count(lowered(name)) != 0; }

const Subckt& Netlist::subckt(const std::string& name) const {
    auto found = subckts_.find(lowered(name));
    if (found == subckts_.end()) throw Error("no subcircuit " + name + " in the netlist");
    return found->second;
}

namespace {

struct Flattener {
    const Netlist& netlist;
    std::set<std::string> models;
    std::vector<FlatElement> out;

    void expand(const Subckt& cell, const std::string& prefix, const std::map<std::string, std::string>& nodes,
                const std::map<std::string, std::string>& values, std::vector<std::string>& stack) {
        if (std::find(stack.begin(), stack.end(), cell.name) != stack.end())
            throw Error("subcircuit " + cell.name + " instantiates itself");
        stack.push_back(cell.name);

        auto node_name = [&](const std::string& node) {
            if (node == "0" || node == "gnd") return std::string("0");
            auto found = nodes.find(node);
            if (found != nodes.end()) return found->second;
            return prefix + node;
        };

        for (const auto& element : cell.elements) {
            std::string where = "subcircuit " + cell.name + ", element " + element[0];
            char letter = element[0][0];
            int count = node_count(letter, element, where);
            if (static_cast<int>(element.size()) < count + 2) throw Error(where + ": too few fields");

            std::vector<std::string> tokens;
            for (const auto& token : element) tokens.push_back(substitute(token, values));

            if (letter == 'x') {
                const std::string& child_name = tokens[count + 1];
                if (!netlist.has(child_name)) throw Error(where + ": no subcircuit " + child_name);
                const Subckt& child = netlist.subckt(child_name);
                if (static_cast<int>(child.ports.size()) != count)
                    throw Error(where + ": " + std::to_string(count) + " nodes for the " +
                                std::to_string(child.ports.size()) + " ports of " + child.name);

                std::map<std::string, std::string> child_nodes;
                for (int k = 0; k < count; ++k) child_nodes[child.ports[k]] = node_name(tokens[k + 1]);

                std::map<std::string, std::string> child_values;
                for (const auto& [name, value] : child.params) child_values[name] = strip_braces(value);
                for (size_t k = count + 2; k < tokens.size(); ++k) {
                    size_t equals = tokens[k].find('=');
                    std::string name = tokens[k].substr(0, equals);
                    if (!child_values.count(name)) throw Error(where + ": " + child.name + " has no parameter " + name);
                    child_values[name] = strip_braces(tokens[k].substr(equals + 1));
                }
                expand(child, prefix + tokens[0] + ".", child_nodes, child_values, stack);
                continue;
            }

            FlatElement flat;
            flat.path = prefix + tokens[0];
            flat.tokens.push_back(std::string(1, letter) + "." + flat.path);
            for (int k = 1; k <= count; ++k) flat.tokens.push_back(node_name(tokens[k]));
            for (size_t k = count + 1; k < tokens.size(); ++k) flat.tokens.push_back(tokens[k]);

            if (letter == 'n') {
                const std::string& model = tokens[count + 1];
                if (model.find('=') != std::string::npos) throw Error(where + ": no model name after four nodes");
                if (!models.count(model)) throw Error(where + ": model " + model + " is not a known transistor");
                flat.transistor = true;
                bool found = false;
                for (size_t k = count + 2; k < tokens.size(); ++k) {
                    size_t equals = tokens[k].find('=');
                    std::string name = tokens[k].substr(0, equals);
                    if (name == "delvtrand") throw Error(where + ": already has delvtrand");
                    if (name == "nfin") {
                        flat.fins = evaluate(tokens[k].substr(equals + 1), where + " nfin");
                        found = true;
                    }
                }
                if (!found) throw Error(where + ": transistor without nfin");
                if (!(flat.fins >= 1)) throw Error(where + ": nfin below 1");
            }
            out.push_back(flat);
        }
        stack.pop_back();
    }
};

}  // namespace

std::vector<FlatElement> flatten(const Netlist& netlist, const std::string& top,
                                 const std::vector<std::string>& transistor_models) {
    Flattener flattener{netlist, {}, {}};
    for (const auto& model : transistor_models) flattener.models.insert(lowered(model));
    const Subckt& cell = netlist.subckt(top);
    std::map<std::string, std::string> nodes;
    for (const auto& port : cell.ports) nodes[port] = port;
    std::map<std::string, std::string> values;
    for (const auto& [name, value] : cell.params) values[name] = strip_braces(value);
    std::vector<std::string> stack;
    flattener.expand(cell, "", nodes, values, stack);

    // every path must be unique, or two devices would share a draw
    std::set<std::string> seen;
    for (const auto& element : flattener.out)
        if (!seen.insert(element.path).second) throw Error("element path " + element.path + " appears twice");
    return flattener.out;
}

}  // namespace meas
