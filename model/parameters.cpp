// Reader of the model parameter file
#include "parameters.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

namespace model {

double Curve::at(double where) const
{
    if (where <= x.front())
        return y.front();
    if (where >= x.back())
        return y.back();
    size_t i = std::upper_bound(x.begin(), x.end(), where) - x.begin();
    double share = (where - x[i - 1]) / (x[i] - x[i - 1]);
    return y[i - 1] + share * (y[i] - y[i - 1]);
}

namespace {

struct Line {
    int number;
    std::vector<std::string> words;
};

class Reader {
public:
    Reader(const std::string &text, const std::string &source) : source_(source)
    {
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
            Line item{number, {}};
            for (std::string word; words >> word;)
                item.words.push_back(word);
            if (lines_.count(key))
                fail(key, "appears twice (line " + std::to_string(number) + ")");
            lines_[key] = item;
        }
    }

    [[noreturn]] void fail(const std::string &key, const std::string &what) const
    {
        throw Failure(source_ + ": key '" + key + "' " + what);
    }

    const Line &line(const std::string &key)
    {
        auto found = lines_.find(key);
        if (found == lines_.end())
            fail(key, "is missing");
        used_.push_back(key);
        return found->second;
    }

    std::string word(const std::string &key)
    {
        const auto &item = line(key);
        if (item.words.size() != 1)
            fail(key, "takes one word");
        return item.words[0];
    }

    std::vector<double> numbers(const std::string &key)
    {
        const auto &item = line(key);
        std::vector<double> values;
        for (const auto &word : item.words) {
            size_t used = 0;
            double value = NAN;
            try {
                value = std::stod(word, &used);
            } catch (const std::exception &) {
                used = 0;
            }
            if (used != word.size() || !std::isfinite(value))
                fail(key, "has '" + word + "', not a number (line " + std::to_string(item.number) + ")");
            values.push_back(value);
        }
        if (values.empty())
            fail(key, "has no value");
        return values;
    }

    bool has(const std::string &key) const { return lines_.count(key) != 0; }

    double number(const std::string &key, bool positive = true)
    {
        auto values = numbers(key);
        if (values.size() != 1)
            fail(key, "takes one number");
        if (positive && !(values[0] > 0))
            fail(key, "must be positive");
        return values[0];
    }

    // Pairs of (vctrl, value) with vctrl strictly rising
    Curve curve(const std::string &key, double scale)
    {
        auto values = numbers(key);
        if (values.size() % 2 != 0)
            fail(key, "has an odd count of numbers, not pairs");
        if (values.size() < 4)
            fail(key, "needs at least two points");
        Curve curve;
        for (size_t i = 0; i < values.size(); i += 2) {
            if (!curve.x.empty() && !(values[i] > curve.x.back()))
                fail(key, "has vctrl that does not rise at " + std::to_string(values[i]));
            if (!(values[i + 1] > 0))
                fail(key, "has a value that is not positive");
            curve.x.push_back(values[i]);
            curve.y.push_back(values[i + 1] * scale);
        }
        return curve;
    }

    void check_unused()
    {
        for (const auto &entry : lines_)
            if (std::find(used_.begin(), used_.end(), entry.first) == used_.end())
                fail(entry.first, "is not a parameter (line " + std::to_string(entry.second.number) + ")");
    }

private:
    std::string source_;
    std::map<std::string, Line> lines_;
    std::vector<std::string> used_;
};

}

namespace {

// The frequency plan and the tank, which a band pick needs alone
void read_tank(Reader &reader, Parameters &p)
{
    p.corner = reader.word("corner");
    p.vdd = reader.number("vdd");
    p.fref = reader.number("fref_mhz") * 1e6;

    double divide = reader.number("divide");
    if (divide != std::floor(divide) || divide < 2)
        reader.fail("divide", "must be a whole number of at least 2");
    p.divide = int(divide);

    p.tank_code0 = reader.curve("tank_code0", 1e9);
    auto bits = reader.numbers("tank_bits");
    if (bits.size() != 6)
        reader.fail("tank_bits", "takes VMID and five frequencies");
    p.tank_vmid = bits[0];
    for (int k = 0; k < 5; ++k) {
        if (!(bits[k + 1] > 0))
            reader.fail("tank_bits", "has a frequency that is not positive");
        p.tank_bits[k] = bits[k + 1] * 1e9;
    }

    // Codes measured at mid, since the bits' law can be a step off near a carry
    if (reader.has("tank_mid")) {
        auto values = reader.numbers("tank_mid");
        if (values.size() < 3 || values.size() % 2 != 1)
            reader.fail("tank_mid", "takes the mid vctrl and pairs of code and frequency");
        if (values[0] != p.tank_vmid)
            reader.fail("tank_mid", "must be measured at the bits' vctrl, " + std::to_string(p.tank_vmid) + " V");
        for (size_t i = 1; i < values.size(); i += 2) {
            double code = values[i];
            if (code != std::floor(code) || code < 0 || code > 31)
                reader.fail("tank_mid", "has a code that is not from 0 to 31");
            if (p.tank_mid.count(int(code)))
                reader.fail("tank_mid", "gives code " + std::to_string(int(code)) + " twice");
            if (!(values[i + 1] > 0))
                reader.fail("tank_mid", "has a frequency that is not positive");
            p.tank_mid[int(code)] = values[i + 1] * 1e9;
        }
    }

    // The lock band's own curve, since its shape against vctrl is not code 0's
    if (reader.has("tank_band")) {
        auto values = reader.numbers("tank_band");
        double band = values[0];
        if (band != std::floor(band) || band < 0 || band > 31)
            reader.fail("tank_band", "must start with a code from 0 to 31");
        if (values.size() < 7 || values.size() % 2 != 1)
            reader.fail("tank_band", "takes a code and at least three pairs of vctrl and frequency");
        p.tank_band = int(band);
        for (size_t i = 1; i < values.size(); i += 2) {
            if (!p.tank_band_curve.x.empty() && !(values[i] > p.tank_band_curve.x.back()))
                reader.fail("tank_band", "has vctrl that does not rise at " + std::to_string(values[i]));
            if (!(values[i + 1] > 0))
                reader.fail("tank_band", "has a frequency that is not positive");
            p.tank_band_curve.x.push_back(values[i]);
            p.tank_band_curve.y.push_back(values[i + 1] * 1e9);
        }
    }
}

}

Parameters parse_tank_parameters(const std::string &text, const std::string &source)
{
    Reader reader(text, source);
    Parameters p;
    p.source = source;
    read_tank(reader, p);
    return p;
}

Parameters parse_parameters(const std::string &text, const std::string &source)
{
    Reader reader(text, source);
    Parameters p;
    p.source = source;
    read_tank(reader, p);

    p.icp_source = reader.curve("icp_source_ua", 1e-6);
    p.icp_sink = reader.curve("icp_sink_ua", 1e-6);
    p.charge_fraction = reader.curve("pump_charge_pct", 0.01);
    for (double share : p.charge_fraction.y)
        if (share > 1.5)
            reader.fail("pump_charge_pct", "has a share over 150%, which no pump delivers");
    p.reset = reader.number("reset_ns") * 1e-9;
    p.fbdiv_delay = reader.number("fbdiv_delay_ns", false) * 1e-9;
    if (p.fbdiv_delay < 0)
        reader.fail("fbdiv_delay_ns", "must not be negative");
    p.fbdiv_fmax = reader.number("fbdiv_fmax_ghz") * 1e9;
    p.lock_window = reader.number("lock_window_ns") * 1e-9;

    auto samples = reader.numbers("vctrl_admittance");
    if (samples.size() % 3 != 0)
        reader.fail("vctrl_admittance", "needs triples of frequency, G and B");
    if (samples.size() < 3 * 6)
        reader.fail("vctrl_admittance", "needs at least six samples");
    for (size_t i = 0; i < samples.size(); i += 3) {
        AdmittanceSample sample{samples[i], samples[i + 1], samples[i + 2]};
        if (!(sample.frequency > 0) || (!p.admittance.empty() && !(sample.frequency > p.admittance.back().frequency)))
            reader.fail("vctrl_admittance", "has frequencies that are not positive and rising");
        p.admittance.push_back(sample);
    }

    auto feed = reader.numbers("vctrl_feed");
    if (feed.size() % 3 != 0)
        reader.fail("vctrl_feed", "needs triples of frequency, real and imaginary part");
    if (feed.size() < 3 * 6)
        reader.fail("vctrl_feed", "needs at least six samples");
    for (size_t i = 0; i < feed.size(); i += 3) {
        TransferSample sample{feed[i], feed[i + 1], feed[i + 2]};
        if (!(sample.frequency > 0) || (!p.feed.empty() && !(sample.frequency > p.feed.back().frequency)))
            reader.fail("vctrl_feed", "has frequencies that are not positive and rising");
        if (std::hypot(sample.real, sample.imag) == 0)
            reader.fail("vctrl_feed", "has a zero sample");
        p.feed.push_back(sample);
    }

    auto taps = reader.numbers("vpreset_taps");
    if (taps.size() != 3 || !(taps[0] < taps[1] && taps[1] < taps[2]))
        reader.fail("vpreset_taps", "takes three rising voltages");
    p.tap_lo = taps[0];
    p.tap_mid = taps[1];
    p.tap_hi = taps[2];
    p.vpreset_ohm = reader.number("vpreset_ohm");

    reader.check_unused();
    return p;
}

static std::string read_text(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": cannot open");
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

Parameters read_parameters(const std::string &path)
{
    return parse_parameters(read_text(path), path);
}

Parameters read_tank_parameters(const std::string &path)
{
    return parse_tank_parameters(read_text(path), path);
}

}
