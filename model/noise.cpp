#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

namespace model {

namespace {

constexpr double boltzmann = 1.380649e-23;

std::string hertz(double f)
{
    std::ostringstream text;
    text << f << " Hz";
    return text.str();
}

void check_spectrum(const Spectrum &spectrum)
{
    if (spectrum.frequency.size() < 2 || spectrum.frequency.size() != spectrum.density.size())
        throw Failure("a spectrum needs at least two samples, each with a density");
    for (size_t k = 0; k < spectrum.frequency.size(); ++k) {
        if (!(spectrum.frequency[k] > 0) || !std::isfinite(spectrum.frequency[k]))
            throw Failure("a spectrum's frequencies must be positive");
        if (k > 0 && !(spectrum.frequency[k] > spectrum.frequency[k - 1]))
            throw Failure("a spectrum's frequencies must rise");
        if (!(spectrum.density[k] > 0) || !std::isfinite(spectrum.density[k]))
            throw Failure("a spectrum's density must be positive at " + hertz(spectrum.frequency[k]));
    }
}

}

double Spectrum::at(double f) const
{
    check_spectrum(*this);
    const double slack = 1e-9;
    if (!(f >= frequency.front() * (1 - slack) && f <= frequency.back() * (1 + slack)))
        throw Failure("no spectrum sample brackets " + hertz(f));
    size_t k = 1;
    while (k + 1 < frequency.size() && frequency[k] < f)
        ++k;
    double share = std::log(f / frequency[k - 1]) / std::log(frequency[k] / frequency[k - 1]);
    share = std::clamp(share, 0.0, 1.0);
    return std::exp(std::log(density[k - 1]) + share * (std::log(density[k]) - std::log(density[k - 1])));
}

Spectrum Spectrum::flat(double density, double from, double to)
{
    return Spectrum{{from, to}, {density, density}};
}

LoopResponse response_of(const LinearLoop &loop, double fref)
{
    LoopResponse response;
    response.divide = loop.divide;
    response.output_frequency = loop.divide * fref;
    response.open_loop = [loop](double f) { return loop.open_loop(f); };
    response.vctrl_to_phase = [loop](double f) {
        std::complex<double> jw(0, 2 * M_PI * f);
        return loop.impedance(f) * loop.feed_transfer(f) * (2 * M_PI * std::fabs(loop.kvco)) / jw;
    };
    response.gate_to_phase = [loop](double f) {
        std::complex<double> jw(0, 2 * M_PI * f);
        return (2 * M_PI * std::fabs(loop.kvco)) / jw;
    };
    return response;
}

double output_density(const LoopResponse &loop, const NoiseSource &source, double f)
{
    auto g = loop.open_loop(f);
    auto error = 1.0 / (1.0 + g);
    std::complex<double> transfer;
    switch (source.entry) {
    case Entry::reference:
        transfer = double(loop.divide) * g * error;
        break;
    case Entry::vctrl:
        transfer = loop.vctrl_to_phase(f) * error;
        break;
    case Entry::gate:
        transfer = loop.gate_to_phase(f) * error;
        break;
    case Entry::oscillator:
        transfer = error;
        break;
    }
    return source.density.at(f) * std::norm(transfer);
}

double integrate(const std::function<double(double)> &density, double from, double to, int per_decade)
{
    if (!(from > 0 && to > from))
        throw Failure("the integration band must be positive and rising");
    if (per_decade < 1)
        throw Failure("the integration grid needs at least one point a decade");
    int steps = std::max(1, int(std::ceil(per_decade * std::log10(to / from))));
    double ratio = std::pow(to / from, 1.0 / steps);
    double sum = 0, fa = from, sa = density(from);
    for (int k = 1; k <= steps; ++k) {
        double fb = k == steps ? to : from * std::pow(ratio, k);
        double sb = density(fb);
        if (!(sa >= 0 && sb >= 0) || !std::isfinite(sa) || !std::isfinite(sb))
            throw Failure("a density to integrate is negative or not finite near " + hertz(fb));
        if (sa == 0 || sb == 0) {
            sum += (sa + sb) / 2 * (fb - fa);
        } else {
            double span = std::log(fb / fa), slope = std::log(sb / sa) / span;
            if (std::fabs(slope + 1) < 1e-9)
                sum += sa * fa * span;
            else
                sum += sa * fa / (slope + 1) * (std::exp((slope + 1) * span) - 1);
        }
        fa = fb;
        sa = sb;
    }
    return sum;
}

double dbc_per_hz(double phase_density)
{
    return 10 * std::log10(phase_density / 2);
}

double phase_density(double dbc_per_hz)
{
    return 2 * std::pow(10, dbc_per_hz / 10);
}

JitterEstimate estimate_jitter(const LoopResponse &loop, const std::vector<NoiseSource> &sources, double from, double to,
                               const std::vector<double> &offsets, int per_decade)
{
    if (sources.empty())
        throw Failure("the jitter estimate has no noise sources");
    if (loop.divide < 1 || !(loop.output_frequency > 0))
        throw Failure("the jitter estimate needs the divide ratio and the output frequency");
    JitterEstimate estimate;
    estimate.from = from;
    estimate.to = to;
    estimate.offsets = offsets;
    estimate.phase_noise_dbc.assign(offsets.size(), 0);
    std::vector<double> total(offsets.size(), 0);
    for (const auto &source : sources) {
        SourceShare share;
        share.name = source.name;
        share.variance = integrate([&](double f) { return output_density(loop, source, f); }, from, to, per_decade);
        for (size_t k = 0; k < offsets.size(); ++k) {
            double density = output_density(loop, source, offsets[k]);
            total[k] += density;
            share.phase_noise_dbc.push_back(dbc_per_hz(density));
        }
        estimate.variance += share.variance;
        estimate.sources.push_back(share);
    }
    for (size_t k = 0; k < offsets.size(); ++k)
        estimate.phase_noise_dbc[k] = dbc_per_hz(total[k]);
    estimate.jitter = std::sqrt(estimate.variance) / (2 * M_PI * loop.output_frequency);
    return estimate;
}

Spectrum edge_time_density(const Spectrum &voltage, double slope, double sample_rate, const std::vector<double> &at)
{
    check_spectrum(voltage);
    if (!(std::fabs(slope) > 0) || !std::isfinite(slope))
        throw Failure("an edge needs a slope");
    if (!(sample_rate > 0))
        throw Failure("an edge needs its rate");
    double peak = *std::max_element(voltage.density.begin(), voltage.density.end());
    double top = voltage.frequency.back();
    if (voltage.density.back() > 0.01 * peak)
        throw Failure("the voltage noise has not rolled off by the sweep's end at " + hertz(top)
                      + ", so the folded edge noise would be cut short");

    Spectrum time;
    for (double f : at) {
        if (!(f > 0 && f <= sample_rate / 2 * (1 + 1e-9)))
            throw Failure("an edge's time density is defined from 0 to half its rate, not at " + hertz(f));
        double sum = voltage.at(f);
        for (int m = 1; m * sample_rate - f <= top; ++m) {
            sum += voltage.at(m * sample_rate - f);
            if (m * sample_rate + f <= top)
                sum += voltage.at(m * sample_rate + f);
        }
        time.frequency.push_back(f);
        time.density.push_back(sum / (slope * slope));
    }
    check_spectrum(time);
    return time;
}

Spectrum gated(const Spectrum &current, double on_time, double period)
{
    check_spectrum(current);
    if (!(on_time > 0 && period > 0 && on_time <= period))
        throw Failure("the pump's on-time must be positive and within its period");
    Spectrum out = current;
    for (auto &density : out.density)
        density *= on_time / period;
    return out;
}

Spectrum resistor_current(double resistance, double capacitance, double temperature, const std::vector<double> &at)
{
    if (!(resistance > 0 && capacitance > 0 && temperature > 0))
        throw Failure("a resistor's noise needs its resistance, capacitance and temperature");
    Spectrum out;
    for (double f : at) {
        double reactance = 1 / (2 * M_PI * f * capacitance);
        out.frequency.push_back(f);
        out.density.push_back(4 * boltzmann * temperature * resistance / (resistance * resistance + reactance * reactance));
    }
    check_spectrum(out);
    return out;
}

namespace {

std::vector<double> log_grid(double from, double to, int per_decade)
{
    int steps = int(std::ceil(per_decade * std::log10(to / from)));
    std::vector<double> grid;
    for (int k = 0; k <= steps; ++k)
        grid.push_back(k == steps ? to : from * std::pow(to / from, double(k) / steps));
    return grid;
}

double parse_number(const std::string &word, const std::string &where)
{
    size_t used = 0;
    double value = NAN;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception &) {
        used = 0;
    }
    if (used != word.size() || !std::isfinite(value))
        throw Failure(where + ": '" + word + "' is not a number");
    return value;
}

Spectrum pairs_of(const std::vector<double> &values, const std::string &where)
{
    if (values.size() % 2 != 0 || values.size() < 4)
        throw Failure(where + ": needs at least two pairs of frequency and density");
    Spectrum spectrum;
    for (size_t k = 0; k < values.size(); k += 2) {
        spectrum.frequency.push_back(values[k]);
        spectrum.density.push_back(values[k + 1]);
    }
    try {
        check_spectrum(spectrum);
    } catch (const Failure &failure) {
        throw Failure(where + ": " + failure.what());
    }
    return spectrum;
}

}

NoiseParameters parse_noise_parameters(const std::string &text, const std::string &source)
{
    std::map<std::string, std::vector<double>> keys;
    std::istringstream in(text);
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::string key;
        if (!(words >> key))
            continue;
        std::string where = source + ":" + std::to_string(number);
        if (keys.count(key))
            throw Failure(where + ": key '" + key + "' appears twice");
        std::vector<double> values;
        for (std::string word; words >> word;)
            values.push_back(parse_number(word, where));
        if (values.empty())
            throw Failure(where + ": key '" + key + "' has no value");
        keys[key] = values;
    }

    NoiseParameters noise;
    noise.source = source;
    auto take = [&](const std::string &key) {
        auto found = keys.find(key);
        if (found == keys.end())
            throw Failure(source + ": key '" + key + "' is missing");
        auto values = found->second;
        keys.erase(found);
        return values;
    };
    auto single = [&](const std::string &key) {
        auto values = take(key);
        if (values.size() != 1 || !(values[0] >= 0))
            throw Failure(source + ": key '" + key + "' takes one number, not negative");
        return values[0];
    };
    auto celsius = take("temperature_c");
    if (celsius.size() != 1 || !(celsius[0] > -273.15))
        throw Failure(source + ": key 'temperature_c' takes one temperature above absolute zero");
    noise.temperature = celsius[0] + 273.15;
    noise.oscillator_white = single("oscillator_white");
    noise.oscillator_flicker = single("oscillator_flicker");
    if (!(noise.oscillator_white > 0))
        throw Failure(source + ": key 'oscillator_white' must be positive");
    noise.pump_current = pairs_of(take("pump_current"), source + ": pump_current");
    noise.gate_voltage = pairs_of(take("gate_voltage"), source + ": gate_voltage");
    for (auto it = keys.begin(); it != keys.end();) {
        if (it->first.rfind("edge_", 0) != 0)
            throw Failure(source + ": key '" + it->first + "' is not a noise parameter");
        auto values = it->second;
        if (!(values[0] > 0))
            throw Failure(source + ": key '" + it->first + "' must start with a positive slope in V/ns");
        EdgeNoise edge;
        edge.name = it->first.substr(5);
        edge.slope = values[0] * 1e9;
        edge.voltage = pairs_of(std::vector<double>(values.begin() + 1, values.end()), source + ": " + it->first);
        noise.edges.push_back(edge);
        it = keys.erase(it);
    }
    if (noise.edges.empty())
        throw Failure(source + ": no edge_ keys, so no detector, divider or reference buffer noise");
    return noise;
}

NoiseParameters read_noise_parameters(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": cannot open");
    std::stringstream text;
    text << in.rdbuf();
    return parse_noise_parameters(text.str(), path);
}

std::vector<NoiseSource> loop_sources(const NoiseParameters &noise, double fref, double pump_on_time, double filter_resistance,
                                      double filter_capacitance)
{
    auto grid = log_grid(1e3, 1e9, 20);
    std::vector<NoiseSource> sources;

    Spectrum oscillator;
    for (double f : grid) {
        oscillator.frequency.push_back(f);
        oscillator.density.push_back(noise.oscillator_white / (f * f) + noise.oscillator_flicker / (f * f * f));
    }
    sources.push_back({"oscillator", Entry::oscillator, oscillator});
    sources.push_back({"pump", Entry::vctrl, gated(noise.pump_current, pump_on_time, 1 / fref)});
    sources.push_back({"filter_r", Entry::vctrl, resistor_current(filter_resistance, filter_capacitance, noise.temperature, grid)});
    sources.push_back({"gates", Entry::gate, noise.gate_voltage});

    auto edge_grid = log_grid(1e3, fref / 2, 20);
    for (const auto &edge : noise.edges) {
        auto time = edge_time_density(edge.voltage, edge.slope, fref, edge_grid);
        for (auto &density : time.density)
            density *= std::pow(2 * M_PI * fref, 2);
        sources.push_back({"edge_" + edge.name, Entry::reference, time});
    }
    return sources;
}

NoiseSource reference_floor(double dbc_per_hz_level)
{
    return {"reference_floor", Entry::reference, Spectrum::flat(phase_density(dbc_per_hz_level), 1e3, 1e9)};
}

}
