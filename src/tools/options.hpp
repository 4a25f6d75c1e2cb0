// Command-line options
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace tools {

// Positional arguments and `--name value` (or `--name=value`) options. Flags
// take no value. Anything not declared is refused.
class Options {
public:
    Options(const std::vector<std::string>& args, const std::set<std::string>& valued,
            const std::set<std::string>& flags = {});

    const std::vector<std::string>& positional() const { return positional_; }
    bool has(const std::string& name) const;
    std::string text(const std::string& name) const;
    std::string text(const std::string& name, const std::string& fallback) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    long integer(const std::string& name) const;
    long integer(const std::string& name, long fallback) const;

private:
    std::vector<std::string> positional_;
    std::map<std::string, std::string> values_;
};

std::vector<std::string> split_list(const std::string& text);

}  // namespace tools
