#include "options.hpp"

#include <cmath>
#include <set>
#include <stdexcept>

namespace lanemeas {

Options::Options(int argc, char** argv, std::initializer_list<const char*> known)
{
    std::set<std::string> names(known.begin(), known.end());
    for (int i = 1; i < argc; ++i) {
        std::string argument = argv[i];
        if (argument.rfind("--", 0) != 0 || !names.count(argument.substr(2)))
            throw std::runtime_error("unknown argument: " + argument);
        if (i + 1 >= argc)
            throw std::runtime_error("missing value after " + argument);
        values_[argument.substr(2)] = argv[++i];
    }
}

std::string Options::text(const std::string& name) const
{
    auto found = values_.find(name);
    if (found == values_.end())
        throw std::runtime_error("--" + name + " is required");
    return found->second;
}

double Options::number(const std::string& name) const
{
    std::string value = text(name);
    std::size_t used = 0;
    double parsed = 0;
    try {
        parsed = std::stod(value, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != value.size() || !std::isfinite(parsed))
        throw std::runtime_error("--" + name + " is not a number: " + value);
    return parsed;
}

double Options::number(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

int Options::count(const std::string& name, int fallback) const
{
    if (!has(name))
        return fallback;
    double value = number(name);
    if (value < 0 || value != std::floor(value) || value > 1e6)
        throw std::runtime_error("--" + name + " must be a whole count");
    return static_cast<int>(value);
}

}
