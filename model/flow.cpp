#include "flow.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <stdexcept>
#include <sys/stat.h>
#include <sstream>
#include <cstdio>

#include "lane.h"

void make_directory(const std::string &path)
{
    std::string partial;
    std::stringstream parts(path);
    std::string piece;
    if (!path.empty() && path[0] == '/')
        partial = "/";
    while (std::getline(parts, piece, '/')) {
        if (piece.empty())
            continue;
        partial += piece + "/";
        mkdir(partial.c_str(), 0755);
    }
    struct stat info;
    if (stat(path.c_str(), &info) != 0 || !S_ISDIR(info.st_mode))
        throw std::runtime_error("cannot make the output folder " + path);
}

double random_sigma(double rms)
{
    return std::sqrt(2.0) * rms;
}

Margins margins_at_shared_instants(const std::vector<double> &decisions,
                                   const std::vector<std::pair<int, std::vector<double>>> &bit_edges,
                                   double sigma, double aperture)
{
    if (bit_edges.empty())
        throw std::runtime_error("no bits for a margin");
    Margins margins;
    for (const auto &[bit, unsorted] : bit_edges) {
        std::vector<double> edges = unsorted;
        std::sort(edges.begin(), edges.end());
        margins.bathtubs.emplace_back(decision_spans(decisions, edges), sigma);
        double left, right;
        double width = margins.bathtubs.back().width(error_target, &left, &right);
        margins.bits.push_back({bit, width, width - aperture, left, right});
    }
    margins.worst = worst_margin(margins.bits);
    margins.common = envelope(margins.bits, aperture);
    return margins;
}

Margins bathtub_margins(const Link &link, uint32_t physical_lines, double sigma, double aperture)
{
    // every bit is decided on the same sampler edges; a record that says otherwise is a fault
    std::vector<double> shared;
    std::vector<std::pair<int, std::vector<double>>> bit_edges;
    for (int bit = 0; bit < physical_bits; ++bit) {
        if (!(physical_lines >> bit & 1))
            continue;
        const auto &decisions = link.recorded_decisions[bit];
        if (decisions.size() < 4 * edge_guard)
            throw std::runtime_error("bit " + std::to_string(bit) + " has too few recorded decisions");
        std::vector<double> inner(decisions.begin() + edge_guard, decisions.end() - edge_guard);
        if (bit_edges.empty())
            shared = inner;
        else if (inner != shared)
            throw std::runtime_error("bit " + std::to_string(bit) + " was decided at other instants than bit " +
                                     std::to_string(bit_edges.front().first) + ", not on the shared clock");
        bit_edges.emplace_back(bit, link.recorded_edges[bit]);
    }
    return margins_at_shared_instants(shared, bit_edges, sigma, aperture);
}

void write_bathtub(const std::string &path, const Margins &margins, double ui)
{
    std::ofstream out(path);
    out << "offset_ps,envelope_error_rate,envelope_bit";
    for (const BitMargin &bit : margins.bits)
        out << ",error_rate_bit" << bit.bit;
    out << "\n";
    std::vector<double> rates(margins.bathtubs.size());
    for (double offset = -ui / 2; offset <= ui / 2 + 1e-9; offset += 1.0) {
        double worst = -1;
        int bit = -1;
        for (size_t index = 0; index < margins.bathtubs.size(); ++index) {
            rates[index] = margins.bathtubs[index].error_rate(offset);
            if (rates[index] > worst) {
                worst = rates[index];
                bit = margins.bits[index].bit;
            }
        }
        out << offset << "," << worst << "," << bit;
        for (double rate : rates)
            out << "," << rate;
        out << "\n";
    }
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

void print_margins(const Margins &margins, double ui, bool opening_figure)
{
    for (const auto &bit : margins.bits)
        std::printf("  bit %2d: 1e-12 width %.2f ps, walls at %+.2f and %+.2f ps, margin %.2f ps\n", bit.bit,
                    bit.width_ps, bit.left_ps, bit.right_ps, bit.margin_ps);
    const BitMargin &narrowest = margins.bits[margins.worst];
    std::printf("narrowest bit %d on its own: width %.2f ps, margin %.4f UI\n", narrowest.bit, narrowest.width_ps,
                narrowest.margin_ps / ui);
    const Envelope &common = margins.common;
    if (common.open)
        std::printf("envelope of the %zu bits' 1e-12 bathtubs at the trained instant: walls at %+.2f ps (bit %d) "
                    "and %+.2f ps (bit %d), opening %.2f ps, margin %.2f ps\n",
                    margins.bits.size(), common.left_ps, common.left_bit, common.right_ps, common.right_bit,
                    common.width_ps, common.margin_ps);
    else
        std::printf("envelope of the %zu bits' 1e-12 bathtubs: bit %d is above 1e-12 at the trained instant, so the "
                    "instant lies outside the common opening and the margin is zero\n",
                    margins.bits.size(), common.closed_bit);
    if (opening_figure)
        std::printf("opening_ui = %.4f\n", common.width_ps / ui);
}

void write_walls(const std::string &path, const Margins &margins, double aperture)
{
    std::ofstream out(path);
    out.precision(9);
    out << "bit,left_ps,right_ps,width_ps,margin_ps,margin_left_ps\n";
    for (const BitMargin &bit : margins.bits)
        out << bit.bit << "," << bit.left_ps << "," << bit.right_ps << "," << bit.width_ps << "," << bit.margin_ps
            << "," << margin_left(bit, aperture) << "\n";
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

TrafficResult run_traffic(Link &link, uint32_t logical_live, uint32_t physical_lines, double sigma, double aperture)
{
    link.set_jitter(false);
    link.run_word_clocks(64);
    link.start_traffic_record();
    link.start_record();
    link.run_word_clocks(traffic_ui / word_bits + 2 * edge_guard);
    link.stop_record();
    TrafficResult result;
    result.check = link.check_traffic(logical_live, 16);
    result.margins = bathtub_margins(link, physical_lines, sigma, aperture);
    return result;
}


void sweep_aggressor(const Parameters &parameters, const Assumptions &assumptions, int steps)
{
    double ui = parameters.ui_ps;
    double sigma = random_sigma(assumptions.jitter_rms_ps);
    double worst_eye = 1e9, worst_eye_phase = 0, worst_margin = 1e9, worst_margin_phase = 0;
    std::printf("aggressor phase sweep, %d steps over one UI:\n", steps);
    for (int step = 0; step < steps; ++step) {
        double shift = step * ui / steps;
        LaneRun lane = run_lane_pattern(parameters, shift);
        double lane_phase = std::fmod(parameters.lane_aggressor_delay_ps + shift, ui);
        if (lane_phase < 0)
            lane_phase += ui;

        LinkOptions options = link_options(assumptions, ui);
        options.fext_shift_ps = shift;
        Link link(parameters, options);
        Training training = train(link);
        double margin = -1;
        std::string note;
        if (!training.problem.empty()) {
            note = "training failed (" + training.problem + ")";
        } else {
            TrafficResult traffic = run_traffic(link, logical_mask, physical_in_use(training.repair), sigma,
                                                parameters.aperture_width_ps);
            if (!traffic.check.passed)
                note = "traffic failed (" + traffic.check.problem + ")";
            margin = traffic.margins.common.margin_ps / ui;
            note += " code " + std::to_string(training.code) + ", narrowest bit " +
                    std::to_string(traffic.margins.bits[traffic.margins.worst].bit);
        }
        std::printf("  neighbours %+.1f ps: lane pattern eye %.4f UI (neighbours at %.1f ps of the UI), "
                    "traffic margin %.4f UI,%s\n",
                    shift, lane.eye.width / ui, lane_phase, margin, note.c_str());
        if (lane.eye.width / ui < worst_eye) {
            worst_eye = lane.eye.width / ui;
            worst_eye_phase = lane_phase;
        }
        if (margin < worst_margin) {
            worst_margin = margin;
            worst_margin_phase = shift;
        }
    }
    std::printf("sweep_worst_lane_phase_ps = %.1f\n", worst_eye_phase);
    std::printf("sweep_worst_lane_eye_ui = %.4f\n", worst_eye);
    std::printf("sweep_worst_traffic_shift_ps = %.1f\n", worst_margin_phase);
    std::printf("sweep_worst_margin_ui = %.4f\n", worst_margin);
}
