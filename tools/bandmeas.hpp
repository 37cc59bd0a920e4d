// Band edges, overlap and order of the bank codes, from the tuning bench's log
#pragma once

#include <cmath>
#include <fstream>
#include <map>
#include <regex>
#include <stdexcept>
#include <string>
#include <vector>

namespace bandmeas {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// top: frequency at the bottom of the control range (0.35 V), bottom: at its top (0.85 V)
struct Band {
    double top_ghz, bottom_ghz;
};

struct Result {
    double fmin_ghz;          // lowest frequency of the last code
    double fmax_ghz;          // highest frequency of code 0
    double overlap_min_pct;   // smallest overlap of adjacent codes, share of the narrower, a gap is negative
    double step_min_mhz;      // smallest fall of the band centre from one code to the next
    int overlap_worst_code;   // lower code of the pair with the smallest overlap
};

constexpr int codes = 32;

// Lines "f_c<code>_v035_ghz = <f>" and "f_c<code>_v085_ghz = <f>"; every other line is ignored.
// Every code 0..31 must be there at both points, since a bench cut short still prints a tidy prefix.
inline std::vector<Band> read_bands(std::istream &in, const std::string &source)
{
    static const std::regex line_form(R"(^\s*f_c(\d+)_v(035|085)_ghz\s*=\s*(\S+)\s*$)");
    std::map<int, std::map<std::string, double>> found;
    std::string line;
    size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::smatch match;
        if (!std::regex_match(line, match, line_form))
            continue;
        size_t used = 0;
        double value = 0;
        try {
            value = std::stod(match[3].str(), &used);
        } catch (const std::exception &) {
            used = 0;
        }
        if (used != match[3].str().size() || !std::isfinite(value) || value <= 0)
            throw Failure(source + ":" + std::to_string(number) + ": '" + match[3].str() + "' is no frequency");
        int code = match[1].str().size() > 2 ? codes : std::stoi(match[1].str());
        if (code >= codes)
            throw Failure(source + ":" + std::to_string(number) + ": code " + match[1].str() + " is beyond the bank's " +
                          std::to_string(codes - 1));
        if (found[code].count(match[2].str()))
            throw Failure(source + ":" + std::to_string(number) + ": code " + std::to_string(code) + " is given twice");
        found[code][match[2].str()] = value;
    }
    std::vector<Band> bands;
    for (int code = 0; code < codes; ++code) {
        auto entry = found.find(code);
        if (entry == found.end() || !entry->second.count("035") || !entry->second.count("085"))
            throw Failure(source + ": code " + std::to_string(code) + " lacks a frequency at 0.35 or 0.85 V");
        bands.push_back({entry->second["035"], entry->second["085"]});
    }
    return bands;
}

inline std::vector<Band> read_bands(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": cannot open");
    return read_bands(in, path);
}

inline Result measure(const std::vector<Band> &bands)
{
    if (bands.size() != size_t(codes))
        throw Failure(std::to_string(bands.size()) + " band codes, not " + std::to_string(codes));
    for (size_t code = 0; code < bands.size(); ++code)
        if (!(bands[code].top_ghz > bands[code].bottom_ghz))
            throw Failure("code " + std::to_string(code) + " does not fall in frequency as vctrl rises");

    Result result{};
    result.fmin_ghz = bands.back().bottom_ghz;
    result.fmax_ghz = bands.front().top_ghz;
    result.overlap_min_pct = INFINITY;
    result.step_min_mhz = INFINITY;
    for (size_t code = 0; code + 1 < bands.size(); ++code) {
        const Band &low = bands[code], &high = bands[code + 1];
        double narrower = std::min(low.top_ghz - low.bottom_ghz, high.top_ghz - high.bottom_ghz);
        double overlap = 100 * (high.top_ghz - low.bottom_ghz) / narrower;
        if (overlap < result.overlap_min_pct) {
            result.overlap_min_pct = overlap;
            result.overlap_worst_code = int(code);
        }
        double step = 500 * (low.top_ghz + low.bottom_ghz - high.top_ghz - high.bottom_ghz);
        result.step_min_mhz = std::min(result.step_min_mhz, step);
    }
    return result;
}

}  // namespace bandmeas
