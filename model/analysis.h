#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

struct Eye {
    double width;
    double centre;   // phase in [0, ui)
};

// widest crossing-free span of the crossings folded modulo ui
Eye eye_width(const std::vector<double> &crossings, double ui);

// offsets (ps) of the data edges before and after one decision instant; the
// earlier is negative, and a missing side is NaN
struct Span {
    double before, after;
};

// spans of every decision against the sorted latch-output edges of one bit
std::vector<Span> decision_spans(const std::vector<double> &decisions, const std::vector<double> &edges);

class Bathtub {
public:
    Bathtub(const std::vector<Span> &spans, double sigma_ps, double bin_ps = 0.05);

    // estimated error rate with the decision moved by offset ps
    double error_rate(double offset) const;
    // width of the eye at target around offset 0, 0 when offset 0 fails
    double width(double target, double *left = nullptr, double *right = nullptr) const;
    size_t decisions() const { return count; }

private:
    std::map<int64_t, uint32_t> before, after;
    double sigma, bin;
    size_t count;
};

struct BitMargin {
    int bit;
    double width_ps;
    double margin_ps;   // width less the aperture
    double left_ps = 0, right_ps = 0;   // the eye's walls around the decision
};

// index into margins of the smallest margin, first on a tie
size_t worst_margin(const std::vector<BitMargin> &margins);

// The bits share one sampling clock, so every bit is decided at the same trained instant
// and each bit's walls are offsets from it. The common opening is the intersection of the
// bits' open regions at the target rate around that instant: from the latest left wall to
// the earliest right wall. A bit that is closed at the instant (width 0) leaves no common
// opening, and the opening and margin are then zero. The margin is the opening less the
// aperture, and never below zero.
struct Envelope {
    bool open = false;
    double left_ps = 0, right_ps = 0;   // walls of the common opening around the instant
    int left_bit = -1, right_bit = -1;  // the bits whose walls they are; on a tie the first
    int closed_bit = -1;                // first bit closed at the instant, when not open
    double width_ps = 0;
    double margin_ps = 0;
};

Envelope envelope(const std::vector<BitMargin> &bits, double aperture_ps);

// margin left at the decision: twice the distance to the nearer wall, less the aperture, so a
// decision midway between its walls keeps its whole margin and one moved by d loses 2 d
double margin_left(const BitMargin &bit, double aperture);
// index into margins of the smallest margin left, first on a tie
size_t worst_margin_left(const std::vector<BitMargin> &margins, double aperture);

double gaussian_tail(double x);
