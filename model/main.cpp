#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/stat.h>
#include <vector>

#include "analysis.h"
#include "cases.h"
#include "flow.h"
#include "lane.h"
#include "link.h"
#include "options.h"
#include "parameters.h"
#include "training.h"
#include "pulselane.h"

namespace {

Assumptions read_assumptions(const Arguments &arguments)
{
    Assumptions assumptions;
    auto whole = [&arguments](const char *name, double fallback) {
        double value = arguments.number(name, fallback);
        if (value < 0 || value != std::floor(value) || value > 1e15)
            throw std::runtime_error(std::string("option --") + name + " must be a whole number");
        return uint64_t(value);
    };
    assumptions.seed = whole("seed", 1);
    assumptions.skew_seed = whole("skew-seed", 1);
    assumptions.phase_seed = whole("phase-seed", assumptions.seed);
    assumptions.jitter_rms_ps = arguments.number("jitter-rms", 3.0);
    if (!(assumptions.jitter_rms_ps > 0 && assumptions.jitter_rms_ps < 50))
        throw std::runtime_error("option --jitter-rms must lie between 0 and 50 ps");

    assumptions.clock_skew_ps = arguments.number("clock-skew-ps", 0);
    if (!(std::fabs(assumptions.clock_skew_ps) <= 1000))
        throw std::runtime_error("option --clock-skew-ps must lie between -1000 and 1000 ps");
    if (arguments.has("clock-set-mv") != arguments.has("clock-reset-mv"))
        throw std::runtime_error("options --clock-set-mv and --clock-reset-mv must be given together");
    for (const char *name : {"clock-set-mv", "clock-reset-mv"}) {
        double value = arguments.number(name, 0);
        if (arguments.has(name) && !(value >= 1 && value <= 1000))
            throw std::runtime_error(std::string("option --") + name + " must lie between 1 and 1000 mV");
    }
    assumptions.clock_set_mv = arguments.number("clock-set-mv", 0);
    assumptions.clock_reset_mv = arguments.number("clock-reset-mv", 0);
    return assumptions;
}

// pl_recentre on the drifted link, with random jitter on as in training, then the traffic again
void recentre_after_drift(Link &link, const Parameters &parameters, double sigma, int window, int repair,
                          const std::string &out)
{
    pl_config config;
    pl_default_config(&config);
    config.recentre_window = uint16_t(window);
    link.set_jitter(true);
    Recentring recentring = recentre(link, &config);
    std::printf("re-centring with a window of %d clocks: pl_recentre returned %s, status %s\n", window,
                pl_status_name(pl_status(recentring.status)), status_text(recentring.status_word).c_str());
    std::printf("recentre_status = %d\n", recentring.status);
    if (recentring.status != PL_OK)
        return;
    if (recentring.clocks > recentring.model_clocks)
        throw std::runtime_error("re-centring register reads " + std::to_string(recentring.clocks) +
                                 " clocks, more than the model's count of " + std::to_string(recentring.model_clocks));
    if (link.applied_code() != recentring.code)
        throw std::runtime_error("applied code " + std::to_string(link.applied_code()) +
                                 " is not the re-centred code " + std::to_string(recentring.code));
    std::printf("re-centred from code %d to code %d, walls at codes %d and %d%s, %llu clocks by the register "
                "and %llu by the model's count to the status read\n",
                recentring.start_code, recentring.code, recentring.left, recentring.right,
                recentring.estimated ? " (a side cut, estimated)" : "", (unsigned long long)recentring.clocks,
                (unsigned long long)recentring.model_clocks);

    TrafficResult traffic = run_traffic(link, logical_mask, physical_in_use(repair), sigma,
                                        parameters.aperture_width_ps);
    if (!traffic.check.passed)
        throw std::runtime_error("traffic after re-centring: " + traffic.check.problem);
    std::printf("traffic after re-centring: %llu bits compared on %d logical bits, no error\n",
                (unsigned long long)traffic.check.bits_compared, traffic.check.lanes_compared);
    print_margins(traffic.margins, parameters.ui_ps, false);
    write_walls(out + "/walls_recentred.csv", traffic.margins, parameters.aperture_width_ps);
    const BitMargin &least =
        traffic.margins.bits[worst_margin_left(traffic.margins.bits, parameters.aperture_width_ps)];
    std::printf("recentre_code = %d\n", recentring.code);
    std::printf("recentre_left = %d\n", recentring.left);
    std::printf("recentre_right = %d\n", recentring.right);
    std::printf("recentre_estimated = %d\n", recentring.estimated ? 1 : 0);
    std::printf("recentre_clocks = %llu\n", (unsigned long long)recentring.clocks);
    std::printf("recentred_margin_ui = %.4f\n", traffic.margins.common.margin_ps / parameters.ui_ps);
    std::printf("recentred_margin_left_ui = %.4f\n",
                margin_left(least, parameters.aperture_width_ps) / parameters.ui_ps);
}

int command_train(const Arguments &arguments)
{
    std::clock_t started = std::clock();
    Parameters parameters = read_parameters(arguments.required("parameters"));
    Assumptions assumptions = read_assumptions(arguments);
    std::string out = arguments.text("out", "build/model/train");
    make_directory(out);
    int sweep_steps = int(arguments.number("sweep-aggressor", 0));
    // the clock path's drift acts on the traffic alone, after training has chosen its code
    bool drifted = arguments.has("clock-drift-ps");
    double drift_ps = arguments.number("clock-drift-ps", 0);
    if (drifted && !(std::fabs(drift_ps) <= parameters.ui_ps / 2))
        throw std::runtime_error("option --clock-drift-ps must lie within half a UI either way");
    if (drifted && sweep_steps > 0)
        throw std::runtime_error("options --clock-drift-ps and --sweep-aggressor cannot be given together");
    bool recentring = arguments.has("recentre-window");
    double recentre_window = arguments.number("recentre-window", PL_RECENTRE_WINDOW_DEFAULT);
    if (recentring && !drifted)
        throw std::runtime_error("option --recentre-window needs --clock-drift-ps");
    if (recentring && !(recentre_window >= 1 && recentre_window <= PL_WINDOW_MAX &&
                        recentre_window == std::floor(recentre_window)))
        throw std::runtime_error("option --recentre-window must be a whole number of clocks from 1 to " +
                                 std::to_string(PL_WINDOW_MAX));

    LinkOptions options = link_options(assumptions, parameters.ui_ps);
    print_assumptions(assumptions, options, parameters.ui_ps);
    double sigma = random_sigma(assumptions.jitter_rms_ps);
    std::printf("margin: 1e-12 bathtub of each bit's deterministic edges in the traffic against the decision\n"
                "  instants that the shared clock gives every bit, random jitter off in the traffic and added\n"
                "  as a Gaussian of %.2f ps rms (clock and data, %.2f ps each); the opening of the envelope\n"
                "  of the bits' bathtubs at the trained instant, less the %.2f ps aperture\n",
                sigma, assumptions.jitter_rms_ps, parameters.aperture_width_ps);

    // training
    Link link(parameters, options);
    Training training = train(link);
    std::printf("training status %s\n", status_text(training.status_word).c_str());

    // An empty pass map means that every code saw errors in its count window, with or without a
    // repair, so no code reaches 1e-12 and the trained margin is zero. Training time has no figure then.
    if (training.status == PL_ERROR_UNREPAIRABLE && training.run_with_repair == 0) {
        LaneRun lane = run_lane_pattern(parameters, 0);
        std::printf("training failed: no common passing code at any of the 64 codes, with or without a repair,\n"
                    "  so the link has no trained eye and its margin is zero; no training time is given\n");
        std::printf("margin_ui = 0\n");
        std::printf("eye_ui = %.4f\n", lane.eye.width / parameters.ui_ps);
        std::printf("dead_bits = %u\n", training.dead_mask);
        return 0;
    }
    if (!training.problem.empty())
        throw std::runtime_error("training failed: " + training.problem + ", status " +
                                 status_text(training.status_word));
    std::printf("training clocks by the model's own count %llu (the register may read up to %llu less)\n",
                (unsigned long long)training.model_clocks, (unsigned long long)training.model_slack);
    if (!training.counted || training.register_clocks > training.model_clocks ||
        training.model_clocks > training.register_clocks + training.model_slack)
        throw std::runtime_error("training-time register reads " + std::to_string(training.register_clocks) +
                                 " clocks, the model counted " + std::to_string(training.model_clocks));

    // trace of the sweep
    {
        std::ofstream trace(out + "/training_trace.csv");
        trace << "gearbox_clock,word_clock,code,errors\n";
        for (const auto &point : link.trace)
            trace << point.gearbox_clock << "," << point.word_clock << "," << point.code << ","
                  << point.errors << "\n";
    }

    // traffic at the trained code, on the lines that the repair leaves in use
    uint32_t lines_in_use = physical_in_use(training.repair);
    if (link.applied_code() != training.code)
        throw std::runtime_error("applied code " + std::to_string(link.applied_code()) +
                                 " differs from the trained code " + std::to_string(training.code));
    if (drifted) {
        link.set_clock_drift(drift_ps);
        std::printf("clock path drift after training: every sampler clock and clock_b edge %+.2f ps, "
                    "code %d kept\n", drift_ps, training.code);
    }
    TrafficResult traffic = run_traffic(link, logical_mask, lines_in_use, sigma, parameters.aperture_width_ps);
    if (link.applied_code() != training.code)
        throw std::runtime_error("applied code " + std::to_string(link.applied_code()) +
                                 " moved from the trained code " + std::to_string(training.code) +
                                 " during the traffic");

    // Bit errors at the trained code with random jitter off mean that the bit's eye is closed
    // at its decision instant, so the trained link has no margin at 1e-12. Any other failed
    // check is a fault of the run itself.
    if (!traffic.check.passed && traffic.check.bit_errors) {
        LaneRun lane = run_lane_pattern(parameters, 0);
        std::printf("traffic after training: %s, so the trained link does not reach 1e-12 and its\n"
                    "  margin is zero\n", traffic.check.problem.c_str());
        std::printf("margin_ui = 0\n");
        if (drifted)
            std::printf("margin_left_ui = 0\n");
        std::printf("traffic_errors = %llu\n", (unsigned long long)traffic.check.bit_errors);
        std::printf("training_clocks = %llu\n", (unsigned long long)training.register_clocks);
        std::printf("eye_ui = %.4f\n", lane.eye.width / parameters.ui_ps);
        std::printf("delay_code = %d\n", training.code);
        std::printf("repair = %d\n", training.repair);
        std::printf("dead_bits = %u\n", training.dead_mask);
        return 0;
    }
    if (!traffic.check.passed)
        throw std::runtime_error("traffic after training: " + traffic.check.problem);
    std::printf("traffic: %llu bits of PRBS7 out of rx_top compared on %d logical bits, no error; margins of the "
                "physical lines in use\n",
                (unsigned long long)traffic.check.bits_compared, traffic.check.lanes_compared);
    print_margins(traffic.margins, parameters.ui_ps);
    write_bathtub(out + "/bathtub.csv", traffic.margins, parameters.ui_ps);
    if (drifted)
        write_walls(out + "/walls.csv", traffic.margins, parameters.aperture_width_ps);

    // lane pattern
    LaneRun lane = run_lane_pattern(parameters, 0);
    {
        std::ofstream edges(out + "/lane_edges.csv");
        edges << "time_ps,level\n";
        for (const Edge &edge : lane.edges)
            edges << edge.time << "," << edge.level << "\n";
    }

    double cpu = double(std::clock() - started) / CLOCKS_PER_SEC;
    std::printf("margin_ui = %.4f\n", traffic.margins.common.margin_ps / parameters.ui_ps);
    if (drifted) {
        const BitMargin &least =
            traffic.margins.bits[worst_margin_left(traffic.margins.bits, parameters.aperture_width_ps)];
        std::printf("bit %d keeps the least margin, walls at %.2f and %.2f ps from its decision\n", least.bit,
                    least.left_ps, least.right_ps);
        std::printf("clock_drift_ps = %.2f\n", drift_ps);
        std::printf("margin_left_ui = %.4f\n",
                    margin_left(least, parameters.aperture_width_ps) / parameters.ui_ps);
    }
    std::printf("training_clocks = %llu\n", (unsigned long long)training.register_clocks);
    std::printf("eye_ui = %.4f\n", lane.eye.width / parameters.ui_ps);
    std::printf("delay_code = %d\n", training.code);
    for (int lane_index = 0; lane_index < lanes; ++lane_index)
        std::printf("slip_bit%d = %d\n", lane_index, training.slips[lane_index]);
    std::printf("repair = %d\n", training.repair);
    std::printf("dead_bits = %u\n", training.dead_mask);
    std::printf("model_bits = %llu\n", (unsigned long long)link.model_bits);
    std::printf("cpu_seconds_per_bit = %.3g\n", cpu / double(link.model_bits));

    if (recentring)
        recentre_after_drift(link, parameters, sigma, int(recentre_window), training.repair, out);

    if (sweep_steps > 0)
        sweep_aggressor(parameters, assumptions, sweep_steps);
    return 0;
}

void read_column_file(const std::string &path, size_t columns, std::vector<std::vector<double>> &rows)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot be read");
    std::string text;
    int line = 0;
    while (std::getline(file, text)) {
        ++line;
        if (text.empty() || text[0] == '#' || (line == 1 && !std::isdigit(text[0]) && text[0] != '-' && text[0] != '+'))
            continue;
        std::stringstream parts(text);
        std::string cell;
        std::vector<double> row;
        while (std::getline(parts, cell, ',')) {
            size_t used = 0;
            double value;
            try {
                value = std::stod(cell, &used);
            } catch (const std::exception &) {
                used = 0;
            }
            if (used == 0 || used != cell.size() || !std::isfinite(value))
                throw std::runtime_error(path + " line " + std::to_string(line) + ": '" + cell + "' is not a number");
            row.push_back(value);
        }
        if (row.size() != columns)
            throw std::runtime_error(path + " line " + std::to_string(line) + ": " + std::to_string(row.size()) +
                                     " values, expected " + std::to_string(columns));
        rows.push_back(row);
    }
    if (rows.empty())
        throw std::runtime_error(path + ": no data");
}

// eye of a list of crossing times (one a line)
int command_eye(const Arguments &arguments)
{
    std::vector<std::vector<double>> rows;
    read_column_file(arguments.required("edges"), 1, rows);
    std::vector<double> times;
    for (const auto &row : rows)
        times.push_back(row[0]);
    double ui = arguments.number("ui", 500);
    Eye eye = eye_width(times, ui);
    std::printf("eye_ps = %.4f\n", eye.width);
    std::printf("eye_ui = %.6f\n", eye.width / ui);
    std::printf("eye_centre_ps = %.4f\n", eye.centre);
    return 0;
}

// margin of bits that share one sampling clock: the clock's decision instants (one a line)
// and the bits' latch-output edges as rows of bit and time
int command_margin(const Arguments &arguments)
{
    std::vector<std::vector<double>> decision_rows, edge_rows;
    read_column_file(arguments.required("decisions"), 1, decision_rows);
    read_column_file(arguments.required("edges"), 2, edge_rows);
    double sigma = random_sigma(arguments.number("jitter-rms", 3.0));
    double aperture = arguments.number("aperture", 0);
    double ui = arguments.number("ui", 500);
    if (!(aperture >= 0 && aperture < ui))
        throw std::runtime_error("option --aperture must lie from 0 to less than one UI");
    std::vector<double> decisions;
    for (const auto &row : decision_rows)
        decisions.push_back(row[0]);
    std::sort(decisions.begin(), decisions.end());
    std::map<int, std::vector<double>> by_bit;
    for (const auto &row : edge_rows) {
        if (row[0] != std::floor(row[0]) || row[0] < 0 || row[0] >= physical_bits)
            throw std::runtime_error("edge bit " + std::to_string(row[0]) + " is not a bit from 0 to " +
                                     std::to_string(physical_bits - 1));
        by_bit[int(row[0])].push_back(row[1]);
    }
    std::vector<std::pair<int, std::vector<double>>> bit_edges(by_bit.begin(), by_bit.end());
    Margins margins = margins_at_shared_instants(decisions, bit_edges, sigma, aperture);
    print_margins(margins, ui);
    const BitMargin &narrowest = margins.bits[margins.worst];
    std::printf("opening_ps = %.4f\n", margins.common.width_ps);
    if (margins.common.open) {
        std::printf("opening_left_ps = %.4f\n", margins.common.left_ps);
        std::printf("opening_right_ps = %.4f\n", margins.common.right_ps);
        std::printf("opening_left_bit = %d\n", margins.common.left_bit);
        std::printf("opening_right_bit = %d\n", margins.common.right_bit);
    } else {
        std::printf("closed_bit = %d\n", margins.common.closed_bit);
    }
    std::printf("margin_ps = %.4f\n", margins.common.margin_ps);
    std::printf("margin_ui = %.6f\n", margins.common.margin_ps / ui);
    std::printf("narrowest_bit = %d\n", narrowest.bit);
    std::printf("narrowest_width_ps = %.4f\n", narrowest.width_ps);
    std::printf("narrowest_margin_ps = %.4f\n", narrowest.margin_ps);
    const BitMargin &least = margins.bits[worst_margin_left(margins.bits, aperture)];
    std::printf("margin_left_ps = %.4f\n", margin_left(least, aperture));
    std::printf("margin_left_ui = %.6f\n", margin_left(least, aperture) / ui);
    std::printf("margin_left_bit = %d\n", least.bit);
    if (arguments.has("out"))
        write_bathtub(arguments.text("out", ""), margins, ui);
    return 0;
}

// the lane pattern alone, optionally with the neighbours moved
int command_lane(const Arguments &arguments)
{
    Parameters parameters = read_parameters(arguments.required("parameters"));
    double shift = arguments.number("aggressor-shift", 0);
    LaneRun lane = run_lane_pattern(parameters, shift);
    if (arguments.has("out")) {
        std::ofstream edges(arguments.text("out", ""));
        edges << "time_ps,level\n";
        for (const Edge &edge : lane.edges)
            edges << edge.time << "," << edge.level << "\n";
    }
    std::printf("%zu latch-output edges, %zu in the eye window\n", lane.edges.size(), lane.measured.size());
    std::printf("eye_ui = %.4f\n", lane.eye.width / parameters.ui_ps);
    std::printf("eye_centre_ps = %.2f\n", lane.eye.centre);
    return 0;
}

int command_check(const Arguments &arguments)
{
    Parameters parameters = read_parameters(arguments.required("parameters"));
    std::printf("parameters read: %zu response samples, %zu overdrive points, %zu lane bits\n",
                parameters.edge_rise_mv.size(), parameters.rx_overdrive_mv.size(),
                parameters.lane_victim_bits.size());
    return 0;
}

void usage()
{
    std::fprintf(stderr,
                 "usage: pulselane_model train --parameters FILE [--seed N] [--skew-seed N] [--phase-seed N]\n"
                 "                             [--jitter-rms PS] [--out DIR] [--sweep-aggressor STEPS]\n"
                 "                             [--clock-skew-ps PS] [--clock-set-mv MV --clock-reset-mv MV]\n"
                 "                             [--clock-drift-ps PS [--recentre-window CLOCKS]]\n"
                 "       pulselane_model case NAME --parameters FILE\n"
                 "       pulselane_model check --parameters FILE\n"
                 "       pulselane_model lane --parameters FILE [--aggressor-shift PS] [--out FILE]\n"
                 "       pulselane_model eye --edges FILE [--ui PS]\n"
                 "       pulselane_model margin --decisions FILE --edges FILE [--aperture PS] [--jitter-rms PS]"
                 " [--ui PS] [--out FILE]\n");
}

}

int main(int count, char **values)
{
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    if (count < 2) {
        usage();
        return 2;
    }
    std::string command = values[1];
    try {
        if (command == "train")
            return command_train(Arguments(count, values, 2,
                                           {"parameters", "seed", "skew-seed", "phase-seed", "jitter-rms", "out",
                                            "sweep-aggressor", "clock-skew-ps", "clock-set-mv", "clock-reset-mv",
                                            "clock-drift-ps", "recentre-window"}));
        if (command == "case") {
            if (count < 3)
                throw std::runtime_error("case needs a name");
            return command_case(values[2], Arguments(count, values, 3, {"parameters", "seed", "skew-seed"}));
        }
        if (command == "check")
            return command_check(Arguments(count, values, 2, {"parameters"}));
        if (command == "lane")
            return command_lane(Arguments(count, values, 2, {"parameters", "aggressor-shift", "out"}));
        if (command == "eye")
            return command_eye(Arguments(count, values, 2, {"edges", "ui"}));
        if (command == "margin")
            return command_margin(
                Arguments(count, values, 2, {"decisions", "edges", "aperture", "jitter-rms", "ui", "out"}));
    } catch (const std::exception &error) {
        std::fflush(stdout);
        std::fprintf(stderr, "pulselane_model %s failed: %s\n", command.c_str(), error.what());
        std::printf("%s failed: %s\n", command.c_str(), error.what());
        return 1;
    }
    usage();
    return 2;
}
