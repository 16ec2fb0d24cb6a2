#pragma once

#include <initializer_list>
#include <map>
#include <string>

namespace lanemeas {

// --name value pairs; anything else on the command line is an error
class Options {
public:
    Options(int argc, char** argv, std::initializer_list<const char*> known);

    bool has(const std::string& name) const { return values_.count(name) != 0; }
    std::string text(const std::string& name) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    int count(const std::string& name, int fallback) const;

private:
    std::map<std::string, std::string> values_;
};

}
