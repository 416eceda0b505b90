#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

// --name value pairs after a command
class Arguments {
public:
    Arguments(int count, char **values, int first, const std::vector<std::string> &known)
    {
        for (int index = first; index < count; ++index) {
            std::string name = values[index];
            bool found = false;
            for (const auto &option : known)
                found = found || name == "--" + option;
            if (!found)
                throw std::runtime_error("unknown option " + name);
            if (index + 1 >= count)
                throw std::runtime_error("option " + name + " needs a value");
            if (given.count(name.substr(2)))
                throw std::runtime_error("option " + name + " given twice");
            given[name.substr(2)] = values[++index];
        }
    }

    bool has(const std::string &name) const { return given.count(name) > 0; }

    std::string text(const std::string &name, const std::string &fallback) const
    {
        auto found = given.find(name);
        return found == given.end() ? fallback : found->second;
    }

    std::string required(const std::string &name) const
    {
        auto found = given.find(name);
        if (found == given.end())
            throw std::runtime_error("option --" + name + " is required");
        return found->second;
    }

    double number(const std::string &name, double fallback) const
    {
        auto found = given.find(name);
        if (found == given.end())
            return fallback;
        size_t used = 0;
        double value = 0;
        try {
            value = std::stod(found->second, &used);
        } catch (const std::exception &) {
            used = 0;
        }
        if (used != found->second.size())
            throw std::runtime_error("option --" + name + " value '" + found->second + "' is not a number");
        return value;
    }

private:
    std::map<std::string, std::string> given;
};
