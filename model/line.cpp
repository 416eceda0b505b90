#include "line.h"

#include <algorithm>
#include <cmath>
#include <cstring>
#include <stdexcept>

namespace {

double interpolate(const std::vector<double> &x, const std::vector<double> &y, double at)
{
    if (x.size() == 1 || at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    size_t upper = std::upper_bound(x.begin(), x.end(), at) - x.begin();
    double fraction = (at - x[upper - 1]) / (x[upper] - x[upper - 1]);
    return y[upper - 1] + fraction * (y[upper] - y[upper - 1]);
}

}

LineTables::LineTables(const Parameters &p)
    : step(p.response_step_ps), ui(p.ui_ps), own_rise(p.edge_rise_mv), own_fall(p.edge_fall_mv),
      fext_rise(p.fext_rise_mv), fext_fall(p.fext_fall_mv), set(p.rx_set_mv), reset(p.rx_reset_mv),
      overdrive(p.rx_overdrive_mv), delay_rise(p.rx_delay_rise_ps), delay_fall(p.rx_delay_fall_ps)
{
    // the step is placed where it is measured, one UI after the edge, when the pulse has passed
    bias_delay = ui;
    bias_weight = p.bias_step_mv;
    bias_decay = std::exp(-step / p.bias_tau_ps);
    own_rise_table = Response(own_rise);
    own_fall_table = Response(own_fall);
    fext_rise_table = Response(fext_rise);
    fext_fall_table = Response(fext_fall);
}

void LineTables::lengthen(double loss, double delay_ps, double widening_ps)
{
    if (!(loss > 0 && loss <= 1) || !(delay_ps >= 0 && delay_ps < ui) || !(widening_ps >= 0 && widening_ps < ui))
        throw std::runtime_error("a long trace needs a loss in (0, 1], and a delay and a widening below one UI");
    int64_t shift = std::llround(delay_ps / step);
    int64_t reach = int64_t(std::ceil(4 * widening_ps / step));
    std::vector<double> kernel(2 * reach + 1, 0.0);
    double total = 0;
    for (int64_t index = -reach; index <= reach; ++index) {
        double x = widening_ps > 0 ? index * step / widening_ps : 0;
        kernel[index + reach] = widening_ps > 0 ? std::exp(-0.5 * x * x) : 1.0;
        total += kernel[index + reach];
    }
    auto spread = [&](const std::vector<double> &response) {
        int64_t size = int64_t(response.size()) + shift + reach;
        std::vector<double> out(size, 0.0);
        for (int64_t index = 0; index < size; ++index) {
            double sum = 0;
            for (int64_t offset = -reach; offset <= reach; ++offset) {
                int64_t from = index - shift - offset;
                if (from >= 0 && from < int64_t(response.size()))
                    sum += kernel[offset + reach] * response[from];
            }
            out[index] = loss * sum / total;
        }
        return out;
    };
    // the termination's bias step follows the pulse at the receiver, so it moves with the delay
    bias_delay += delay_ps;
    own_rise = spread(own_rise);
    own_fall = spread(own_fall);
    own_rise_table = Response(own_rise);
    own_fall_table = Response(own_fall);
}

Response::Response(const std::vector<double> &samples) : value(samples.begin(), samples.end()), slope(samples.size())
{
    // the response is zero beyond its last sample
    for (size_t index = 0; index < samples.size(); ++index)
        slope[index] = float((index + 1 < samples.size() ? samples[index + 1] : 0.0) - samples[index]);
}

double LineTables::receiver_delay(double overdrive_mv, int level) const
{
    return interpolate(overdrive, level ? delay_rise : delay_fall, overdrive_mv);
}

double LineTables::isolated_latency(int level) const
{
    const auto &response = level ? own_rise : own_fall;
    double sign = level ? 1 : -1;
    double threshold = level ? set : reset;
    for (size_t index = 1; index < response.size(); ++index) {
        double now = sign * response[index], before = sign * response[index - 1];
        if (now > threshold && before <= threshold) {
            double peak = now;
            for (size_t ahead = index; ahead < response.size() && sign * response[ahead] > threshold; ++ahead)
                peak = std::max(peak, sign * response[ahead]);
            double crossing = step * (index - 1 + (threshold - before) / (now - before));
            return crossing + receiver_delay(peak - threshold, level);
        }
    }
    throw std::runtime_error(std::string("an isolated ") + (level ? "rising" : "falling") +
                             " edge never reaches the receiver threshold");
}

Line::Line(const LineTables &tables, int initial_level) : level(initial_level), t(tables)
{
    size_t size = 1;
    size_t needed = tables.own_rise.size() + size_t(40 * tables.ui / tables.step) + 16;
    while (size < needed)
        size <<= 1;
    buffer.assign(size, 0.0);
    mask = int64_t(size) - 1;
    look = int64_t(std::ceil(tables.ui / tables.step));
}

double Line::processed_until() const
{
    return scan_index * t.step;
}

void Line::add(const Response &response, double time)
{
    int64_t first = int64_t(std::ceil(time / t.step));
    if (first < final_index)
        throw std::logic_error("an edge arrived after its samples were final");
    int64_t count = int64_t(response.value.size());
    if (first + count - scan_index > mask)
        throw std::logic_error("an edge was launched too far ahead of the line's processing");

    // linear interpolation between the samples on either side of each grid point,
    // in at most two runs so the loop stays contiguous around the ring's end
    double fraction = first - time / t.step;
    const float *value = response.value.data(), *slope = response.slope.data();
    int64_t done = 0;
    while (done < count) {
        int64_t start = (first + done) & mask;
        int64_t run = std::min(count - done, int64_t(buffer.size()) - start);
        float *__restrict out = buffer.data() + start;
        const float *__restrict base = value + done;
        const float *__restrict rise = slope + done;
        int64_t index = 0;
        // gcc vector types, because -O2 leaves this loop scalar
        typedef float Block __attribute__((vector_size(32)));
        float part = float(fraction);
        Block scale = {part, part, part, part, part, part, part, part};
        for (; index + 8 <= run; index += 8) {
            Block sum, first, slope_block;
            std::memcpy(&sum, out + index, sizeof sum);
            std::memcpy(&first, base + index, sizeof first);
            std::memcpy(&slope_block, rise + index, sizeof slope_block);
            sum += first + scale * slope_block;
            std::memcpy(out + index, &sum, sizeof sum);
        }
        for (; index < run; ++index)
            out[index] += base[index] + float(fraction) * rise[index];
        done += run;
    }
}

void Line::launch(double time, int polarity)
{
    add(polarity > 0 ? t.own_rise_table : t.own_fall_table, time);
    double at = time + t.bias_delay;
    int64_t index = int64_t(std::ceil(at / t.step));
    Step step{index, polarity * t.bias_weight * std::pow(t.bias_decay, index - at / t.step)};
    auto place = std::upper_bound(bias_steps.begin(), bias_steps.end(), step,
                                  [](const Step &a, const Step &b) { return a.index < b.index; });
    bias_steps.insert(place, step);
}

void Line::couple(double time, int polarity)
{
    add(polarity > 0 ? t.fext_rise_table : t.fext_fall_table, time);
}

void Line::finalize(int64_t until)
{
    for (; final_index < until; ++final_index) {
        bias *= t.bias_decay;
        while (!bias_steps.empty() && bias_steps.front().index == final_index) {
            bias += bias_steps.front().weight;
            bias_steps.pop_front();
        }
        buffer[final_index & mask] += float(bias);
    }
}

void Line::process(double horizon)
{
    finalize(int64_t(std::floor(horizon / t.step)));
    scan();
}

void Line::scan()
{
    while (scan_index + look < final_index) {
        double value = buffer[scan_index & mask];
        double sign = level ? -1 : 1;
        double threshold = level ? t.reset : t.set;
        if (sign * value > threshold) {
            // crossing, then the pulse's peak within one UI for the overdrive
            double before = sign * previous, now = sign * value;
            double fraction = before <= threshold ? (threshold - before) / (now - before) : 1.0;
            double crossing = (scan_index - 1 + fraction) * t.step;
            double peak = now;
            for (int64_t ahead = 1; ahead <= look; ++ahead) {
                double sample = sign * buffer[(scan_index + ahead) & mask];
                if (sample <= threshold)
                    break;
                peak = std::max(peak, sample);
            }
            level = 1 - level;
            double moment = crossing + t.receiver_delay(peak - threshold, level);
            if (!edges.empty() && moment <= edges.back().time)
                moment = edges.back().time + 1e-3;
            edges.push_back({moment, level});
            ++crossings;
        }
        previous = value;
        buffer[scan_index & mask] = 0;
        ++scan_index;
    }
}
