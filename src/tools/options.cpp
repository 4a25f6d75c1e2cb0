// Command-line options
#include "options.hpp"

#include "../meas/error.hpp"
#include "../meas/number.hpp"

namespace tools {

using meas::Error;

Options::Options(const std::vector<std::string>& args, const std::set<std::string>& valued,
                 const std::set<std::string>& flags) {
    for (size_t k = 0; k < args.size(); ++k) {
        const std::string& arg = args[k];
        if (arg.size() < 3 || arg.compare(0, 2, "--") != 0) {
            positional_.push_back(arg);
            continue;
        }

        // Split --name=value
        std::string name = arg.substr(2), value;
        bool inline_value = false;
        size_t equals = name.find('=');
        if (equals != std::string::npos) {
            value = name.substr(equals + 1);
            name = name.substr(0, equals);
            inline_value = true;
        }

        if (flags.count(name)) {
            if (inline_value) throw Error("--" + name + " takes no value");
            values_[name] = "";
        } else if (valued.count(name)) {
            if (!inline_value) {
                if (k + 1 >= args.size()) throw Error("--" + name + " needs a value");
                value = args[++k];
            }
            values_[name] = value;
        } else {
            throw Error("unknown option --" + name);
        }
    }
}

bool Options::has(const std::string& name) const { return values_.count(name) != 0; }

std::string Options::text(const std::string& name) const {
    auto it = values_.find(name);
    if (it == values_.end()) throw Error("--" + name + " is required");
    return it->second;
}

std::string Options::text(const std::string& name, const std::string& fallback) const {
    return has(name) ? text(name) : fallback;
}

double Options::number(const std::string& name) const { return meas::parse_number(text(name), "--" + name); }

double Options::number(const std::string& name, double fallback) const {
    return has(name) ? number(name) : fallback;
}

long Options::integer(const std::string& name) const { return meas::parse_integer(text(name), "--" + name); }

long Options::integer(const std::string& name, long fallback) const {
    return has(name) ? integer(name) : fallback;
}

std::vector<std::string> split_list(const std::string& text) {
    std::vector<std::string> items;
    std::string item;
    for (char c : text) {
        if (c == ',') {
            items.push_back(item);
            item.clear();
        } else {
            item += c;
        }
    }
    items.push_back(item);
    for (const std::string& entry : items)
        if (entry.empty()) throw Error("empty entry in the list '" + text + "'");
    return items;
}

}  // namespace tools
