#include "parameters.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace {

constexpr int codes = 64;

struct Entry {
    int line = 0;
    std::vector<double> values;
};

struct Field {
    const char *name;
    // store and check one field, given its values; returns an error message or ""
    std::function<std::string(const std::vector<double> &)> take;
};

std::string trim(const std::string &text)
{
    const char *space = " \t\r\n";
    auto first = text.find_first_not_of(space);
    if (first == std::string::npos)
        return "";
    auto last = text.find_last_not_of(space);
    return text.substr(first, last - first + 1);
}

std::string number_text(double value)
{
    std::ostringstream out;
    out << value;
    return out.str();
}

std::string in_range(const std::vector<double> &values, double low, double high)
{
    for (size_t index = 0; index < values.size(); ++index)
        if (values[index] < low || values[index] > high)
            return "value " + std::to_string(index + 1) + " (" + number_text(values[index]) +
                   ") is outside " + number_text(low) + " to " + number_text(high);
    return "";
}

std::function<std::string(const std::vector<double> &)> scalar(double &target, double low, double high)
{
    return [&target, low, high](const std::vector<double> &values) -> std::string {
        if (values.size() != 1)
            return "expected 1 value, found " + std::to_string(values.size());
        std::string problem = in_range(values, low, high);
        if (!problem.empty())
            return problem;
        target = values[0];
        return "";
    };
}

std::function<std::string(const std::vector<double> &)> vector(std::vector<double> &target, double low,
                                                               double high)
{
    return [&target, low, high](const std::vector<double> &values) -> std::string {
        std::string problem = in_range(values, low, high);
        if (!problem.empty())
            return problem;
        target = values;
        return "";
    };
}

std::function<std::string(const std::vector<double> &)> bits(std::vector<int> &target)
{
    return [&target](const std::vector<double> &values) -> std::string {
        target.clear();
        for (size_t index = 0; index < values.size(); ++index) {
            if (values[index] != 0 && values[index] != 1)
                return "value " + std::to_string(index + 1) + " (" + number_text(values[index]) +
                       ") is not 0 or 1";
            target.push_back(int(values[index]));
        }
        return "";
    };
}

bool parse_number(const std::string &token, double &value)
{
    static const std::regex decimal(R"([+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?)");
    if (!std::regex_match(token, decimal))
        return false;
    value = std::strtod(token.c_str(), nullptr);
    return std::isfinite(value);
}

}

Parameters read_parameters(const std::string &path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("parameters " + path + ": cannot be read");

    auto fail = [&path](int line, const std::string &name, const std::string &message) {
        std::string where = "parameters " + path + " line " + std::to_string(line);
        if (!name.empty())
            where += ", field " + name;
        return std::runtime_error(where + ": " + message);
    };

    // lines into entries
    std::map<std::string, Entry> entries;
    std::string text;
    int line = 0;
    while (std::getline(file, text)) {
        ++line;
        auto hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        text = trim(text);
        if (text.empty())
            continue;
        auto equals = text.find('=');
        if (equals == std::string::npos)
            throw fail(line, "", "expected 'name = values', found '" + text + "'");
        std::string name = trim(text.substr(0, equals));
        if (name.empty())
            throw fail(line, "", "no field name before '='");
        if (entries.count(name))
            throw fail(line, name, "repeated (first given on line " + std::to_string(entries[name].line) + ")");
        Entry entry;
        entry.line = line;
        std::istringstream tokens(text.substr(equals + 1));
        std::string token;
        while (tokens >> token) {
            double value;
            if (!parse_number(token, value))
                throw fail(line, name, "'" + token + "' is not a plain decimal number");
            entry.values.push_back(value);
        }
        if (entry.values.empty())
            throw fail(line, name, "no value");
        entries[name] = entry;
    }
    int last_line = line;

    Parameters parameters;
    Parameters &p = parameters;
    const double any_mv = 2000, any_ps = 1e5;
    std::vector<Field> fields = {
        {"ui_ps", scalar(p.ui_ps, 100, 2000)},
        {"response_step_ps", scalar(p.response_step_ps, 1, 10)},
        {"edge_rise_mv", vector(p.edge_rise_mv, -any_mv, any_mv)},
        {"edge_fall_mv", vector(p.edge_fall_mv, -any_mv, any_mv)},
        {"fext_rise_mv", vector(p.fext_rise_mv, -any_mv, any_mv)},
        {"fext_fall_mv", vector(p.fext_fall_mv, -any_mv, any_mv)},
        {"bias_step_mv", scalar(p.bias_step_mv, -200, 200)},
        {"bias_tau_ps", scalar(p.bias_tau_ps, 1, 1e8)},
        {"tx_edge_offset_ps", vector(p.tx_edge_offset_ps, -100, 100)},
        {"clock_duty_error_ps", scalar(p.clock_duty_error_ps, -100, 100)},
        {"rx_set_mv", scalar(p.rx_set_mv, 1, 1000)},
        {"rx_reset_mv", scalar(p.rx_reset_mv, 1, 1000)},
        {"rx_overdrive_mv", vector(p.rx_overdrive_mv, 0, any_mv)},
        {"rx_delay_rise_ps", vector(p.rx_delay_rise_ps, 0, 2000)},
        {"rx_delay_fall_ps", vector(p.rx_delay_fall_ps, 0, 2000)},
        {"delay_rise_ps", vector(p.delay_rise_ps, 0, 10000)},
        {"delay_fall_ps", vector(p.delay_fall_ps, 0, 10000)},
        {"aperture_centre_ps", scalar(p.aperture_centre_ps, -1000, 1000)},
        {"aperture_width_ps", scalar(p.aperture_width_ps, 0, 500)},
        {"lane_aggressor_delay_ps", scalar(p.lane_aggressor_delay_ps, -any_ps, any_ps)},
        {"lane_victim_bits", bits(p.lane_victim_bits)},
        {"lane_left_bits", bits(p.lane_left_bits)},
        {"lane_right_bits", bits(p.lane_right_bits)},
    };

    // unknown names first, in file order
    std::map<int, std::string> by_line;
    for (auto &[name, entry] : entries)
        by_line[entry.line] = name;
    for (auto &[number, name] : by_line) {
        bool known = false;
        for (auto &field : fields)
            known = known || name == field.name;
        if (!known)
            throw fail(number, name, "unknown field");
    }

    for (auto &field : fields) {
        auto found = entries.find(field.name);
        if (found == entries.end())
            throw fail(last_line, field.name, "missing (end of file)");
        std::string problem = field.take(found->second.values);
        if (!problem.empty())
            throw fail(found->second.line, field.name, problem);
    }

    // lengths and shapes that depend on other fields
    auto line_of = [&entries](const char *name) { return entries[name].line; };
    size_t response_samples = size_t(std::ceil(10 * p.ui_ps / p.response_step_ps)) + 1;
    for (const char *name : {"edge_rise_mv", "edge_fall_mv", "fext_rise_mv", "fext_fall_mv"}) {
        size_t count = entries[name].values.size();
        if (count < response_samples)
            throw fail(line_of(name), name,
                       std::to_string(count) + " values cover less than 10 UI (" +
                           std::to_string(response_samples) + " needed at this step)");
        if (count != p.edge_rise_mv.size())
            throw fail(line_of(name), name,
                       std::to_string(count) + " values, but edge_rise_mv has " +
                           std::to_string(p.edge_rise_mv.size()));
    }
    if (p.tx_edge_offset_ps.size() != 4)
        throw fail(line_of("tx_edge_offset_ps"), "tx_edge_offset_ps",
                   std::to_string(p.tx_edge_offset_ps.size()) + " values, expected 4");
    if (p.tx_edge_offset_ps[0] != 0)
        throw fail(line_of("tx_edge_offset_ps"), "tx_edge_offset_ps",
                   "value 1 (" + number_text(p.tx_edge_offset_ps[0]) + ") is not 0, the even rising reference");
    size_t points = p.rx_overdrive_mv.size();
    for (size_t index = 1; index < points; ++index)
        if (p.rx_overdrive_mv[index] <= p.rx_overdrive_mv[index - 1])
            throw fail(line_of("rx_overdrive_mv"), "rx_overdrive_mv",
                       "value " + std::to_string(index + 1) + " does not increase");
    for (const char *name : {"rx_delay_rise_ps", "rx_delay_fall_ps"})
        if (entries[name].values.size() != points)
            throw fail(line_of(name), name,
                       std::to_string(entries[name].values.size()) + " values, but rx_overdrive_mv has " +
                           std::to_string(points));
    for (const char *name : {"delay_rise_ps", "delay_fall_ps"}) {
        const auto &values = entries[name].values;
        if (values.size() != codes)
            throw fail(line_of(name), name, std::to_string(values.size()) + " values, expected 64");
        for (size_t index = 1; index < values.size(); ++index)
            if (values[index] < values[index - 1])
                throw fail(line_of(name), name, "code " + std::to_string(index) + " is shorter than code " +
                                                    std::to_string(index - 1));
    }
    if (p.lane_victim_bits.size() < 32)
        throw fail(line_of("lane_victim_bits"), "lane_victim_bits",
                   std::to_string(p.lane_victim_bits.size()) + " bits, at least 32 needed");
    for (const char *name : {"lane_left_bits", "lane_right_bits"})
        if (entries[name].values.size() < p.lane_victim_bits.size())
            throw fail(line_of(name), name,
                       std::to_string(entries[name].values.size()) + " bits, fewer than the victim's " +
                           std::to_string(p.lane_victim_bits.size()));
    return parameters;
}
