#pragma once

#include <string>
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

struct Margins {
    std::vector<BitMargin> bits;
    std::vector<Bathtub> bathtubs;
    size_t worst = 0;
};

Margins bathtub_margins(const Link &link, uint32_t live_mask, double sigma, double aperture);
void write_bathtub(const std::string &path, const Margins &margins, double ui);
// each bit's walls around its decision, width, margin and margin left, in ps
void write_walls(const std::string &path, const Margins &margins, double aperture);

struct TrafficResult {
    Margins margins;
    TrafficCheck check;
};

// traffic with random jitter off, checked out of rx_top and recorded for the bathtub
TrafficResult run_traffic(Link &link, uint32_t live_mask, double sigma, double aperture);

void sweep_aggressor(const Parameters &parameters, const Assumptions &assumptions, int steps);
