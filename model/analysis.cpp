#include "analysis.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

double gaussian_tail(double x)
{
    return 0.5 * std::erfc(x / std::sqrt(2.0));
}

Eye eye_width(const std::vector<double> &crossings, double ui)
{
    if (!(ui > 0))
        throw std::invalid_argument("ui must be positive");
    if (crossings.size() < 2)
        throw std::invalid_argument(std::to_string(crossings.size()) + " crossings are too few for an eye");
    std::vector<double> phases;
    for (double moment : crossings) {
        if (!std::isfinite(moment))
            throw std::invalid_argument("a crossing time is not finite");
        double phase = std::fmod(moment, ui);
        phases.push_back(phase < 0 ? phase + ui : phase);
    }
    std::sort(phases.begin(), phases.end());
    Eye eye{-1, 0};
    for (size_t index = 0; index < phases.size(); ++index) {
        double next = index + 1 < phases.size() ? phases[index + 1] : phases[0] + ui;
        if (next - phases[index] > eye.width) {
            eye.width = next - phases[index];
            eye.centre = std::fmod(phases[index] + eye.width / 2, ui);
        }
    }
    return eye;
}

std::vector<Span> decision_spans(const std::vector<double> &decisions, const std::vector<double> &edges)
{
    std::vector<Span> spans;
    spans.reserve(decisions.size());
    for (double moment : decisions) {
        auto after = std::upper_bound(edges.begin(), edges.end(), moment);
        Span span{NAN, NAN};
        if (after != edges.begin())
            span.before = *(after - 1) - moment;
        if (after != edges.end())
            span.after = *after - moment;
        spans.push_back(span);
    }
    return spans;
}

Bathtub::Bathtub(const std::vector<Span> &spans, double sigma_ps, double bin_ps)
    : sigma(sigma_ps), bin(bin_ps), count(spans.size())
{
    if (!(sigma > 0))
        throw std::invalid_argument("random jitter sigma must be positive");
    if (spans.empty())
        throw std::invalid_argument("no decisions for a bathtub");
    for (const auto &span : spans) {
        if (std::isfinite(span.before))
            ++before[std::llround(span.before / bin)];
        if (std::isfinite(span.after))
            ++after[std::llround(span.after / bin)];
    }
}

double Bathtub::error_rate(double offset) const
{
    // an edge before the decision errs when jitter moves it past the decision, and
    // one after when it moves ahead; terms further than 12 sigma are below 1e-32
    double reach = 12 * sigma, sum = 0;
    for (auto it = before.lower_bound(std::llround((offset - reach) / bin)); it != before.end(); ++it) {
        double edge = it->first * bin;
        sum += it->second * gaussian_tail((offset - edge) / sigma);
    }
    for (auto it = after.begin(); it != after.end(); ++it) {
        double edge = it->first * bin;
        if (edge > offset + reach)
            break;
        sum += it->second * gaussian_tail((edge - offset) / sigma);
    }
    return sum / double(count);
}

double Bathtub::width(double target, double *left, double *right) const
{
    if (error_rate(0) > target) {
        if (left)
            *left = 0;
        if (right)
            *right = 0;
        return 0;
    }
    auto wall = [this, target](double direction) {
        double inside = 0, step = 1.0, outside = 0;
        for (int index = 1;; ++index) {
            outside = direction * step * index;
            if (error_rate(outside) > target)
                break;
            inside = outside;
            if (index > 1000000)
                throw std::runtime_error("the bathtub never closes");
        }
        for (int iteration = 0; iteration < 40; ++iteration) {
            double middle = 0.5 * (inside + outside);
            (error_rate(middle) > target ? outside : inside) = middle;
        }
        return 0.5 * (inside + outside);
    };
    double low = wall(-1), high = wall(1);
    if (left)
        *left = low;
    if (right)
        *right = high;
    return high - low;
}

size_t worst_margin(const std::vector<BitMargin> &margins)
{
    if (margins.empty())
        throw std::invalid_argument("no bits to pick the worst margin from");
    size_t worst = 0;
    for (size_t index = 1; index < margins.size(); ++index)
        if (margins[index].margin_ps < margins[worst].margin_ps)
            worst = index;
    return worst;
}

Envelope envelope(const std::vector<BitMargin> &bits, double aperture_ps)
{
    if (bits.empty())
        throw std::invalid_argument("no bits for the envelope of their bathtubs");
    if (!(aperture_ps >= 0))
        throw std::invalid_argument("the aperture must not be negative");
    Envelope common;
    for (const BitMargin &bit : bits) {
        if (!std::isfinite(bit.left_ps) || !std::isfinite(bit.right_ps) || !std::isfinite(bit.width_ps))
            throw std::invalid_argument("bit " + std::to_string(bit.bit) + " has a wall that is not finite");
        if (!(bit.width_ps > 0)) {
            common.closed_bit = bit.bit;
            return common;
        }
        if (!(bit.left_ps < 0 && bit.right_ps > 0))
            throw std::invalid_argument("bit " + std::to_string(bit.bit) + "'s walls do not hold its decision instant");
        if (common.left_bit < 0 || bit.left_ps > common.left_ps) {
            common.left_ps = bit.left_ps;
            common.left_bit = bit.bit;
        }
        if (common.right_bit < 0 || bit.right_ps < common.right_ps) {
            common.right_ps = bit.right_ps;
            common.right_bit = bit.bit;
        }
    }
    common.open = true;
    common.width_ps = common.right_ps - common.left_ps;
    common.margin_ps = std::max(0.0, common.width_ps - aperture_ps);
    return common;
}

double margin_left(const BitMargin &bit, double aperture)
{
    if (!(bit.left_ps <= 0 && bit.right_ps >= 0))
        throw std::invalid_argument("bit " + std::to_string(bit.bit) + " has its walls on one side of the decision");
    return 2 * std::min(-bit.left_ps, bit.right_ps) - aperture;
}

size_t worst_margin_left(const std::vector<BitMargin> &margins, double aperture)
{
    if (margins.empty())
        throw std::invalid_argument("no bits to pick the worst margin left from");
    size_t worst = 0;
    for (size_t index = 1; index < margins.size(); ++index)
        if (margin_left(margins[index], aperture) < margin_left(margins[worst], aperture))
            worst = index;
    return worst;
}
