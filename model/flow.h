#pragma once

#include <string>
#include <utility>
#include <vector>

#include "analysis.h"
#include "link.h"
#include "parameters.h"
#include "training.h"

constexpr double error_target = 1e-12;
constexpr uint64_t traffic_ui = 24000;
constexpr int edge_guard = 16;

void make_directory(const std::string &path);
double random_sigma(double rms);

// each bit's bathtub around the shared decision instant, the bit with the narrowest margin,
// and the envelope of them all, whose margin is the link's
struct Margins {
    std::vector<BitMargin> bits;
    std::vector<Bathtub> bathtubs;
    size_t worst = 0;
    Envelope common;
};

// margins of bits decided at the same instants, which the shared clock gives them
Margins margins_at_shared_instants(const std::vector<double> &decisions,
                                   const std::vector<std::pair<int, std::vector<double>>> &bit_edges,
                                   double sigma, double aperture);
// the margins of the physical lines in the mask
Margins bathtub_margins(const Link &link, uint32_t physical_lines, double sigma, double aperture);
// the envelope's rate (the highest of the bits) with the bit that sets it, and each bit's
// own rate, for every 1 ps of decision offset over one UI
void write_bathtub(const std::string &path, const Margins &margins, double ui);
// the margin's report lines, each bit's and the envelope's
void print_margins(const Margins &margins, double ui, bool opening_figure = true);

// each bit's walls around its decision, width, margin and margin left, in ps
void write_walls(const std::string &path, const Margins &margins, double aperture);

struct TrafficResult {
    Margins margins;
    TrafficCheck check;
};

// traffic with random jitter off, checked on the logical bits out of rx_top, and the bathtubs of
// the physical lines that carry them
TrafficResult run_traffic(Link &link, uint32_t logical_live, uint32_t physical_lines, double sigma, double aperture);

void sweep_aggressor(const Parameters &parameters, const Assumptions &assumptions, int steps);
