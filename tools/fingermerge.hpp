// Joins the fingers of each transistor in an extracted netlist
#pragma once

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace fingermerge {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// the kit's MOS models, whose instances are joined
inline bool is_mos(const std::string &model)
{
    return model == "sg13_lv_nmos" || model == "sg13_lv_pmos" || model == "sg13_hv_nmos" || model == "sg13_hv_pmos";
}

// a SPICE number with an optional scale suffix (f p n u m k meg g t), and nothing after it
inline double parse_number(const std::string &text, const std::string &where)
{
    static const std::vector<std::pair<std::string, double>> scales = {
        {"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
        {"m", 1e-3},  {"k", 1e3},   {"g", 1e9},   {"t", 1e12}};
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception &) {
        throw Failure(where + ": '" + text + "' is not a number");
    }
    std::string rest = text.substr(used);
    for (char &c : rest)
        c = char(std::tolower(static_cast<unsigned char>(c)));
    if (rest.empty())
        return value;
    for (const auto &[suffix, scale] : scales)
        if (rest == suffix)
            return value * scale;
    throw Failure(where + ": '" + text + "' is not a number");
}

struct Finger {
    std::string name, drain, gate, source, bulk, model;
    double w = 0, l = 0, ad = 0, as = 0, pd = 0, ps = 0;
    std::string rest;  // the other parameters, which must agree within a set (pre_layout)
};

struct Device {
    Finger first;      // names the joined device and its drain net
    int fingers = 0;
    double ad = 0, as = 0, pd = 0, ps = 0;  // sums on the first finger's drain and source nets
};

inline Finger parse_finger(const std::vector<std::string> &tokens, const std::string &where)
{
    Finger finger;
    finger.name = tokens[0];
    finger.drain = tokens[1];
    finger.gate = tokens[2];
    finger.source = tokens[3];
    finger.bulk = tokens[4];
    finger.model = tokens[5];
    bool has_w = false, has_l = false;
    for (size_t i = 6; i < tokens.size(); ++i) {
        size_t eq = tokens[i].find('=');
        if (eq == std::string::npos || eq == 0)
            throw Failure(where + ": '" + tokens[i] + "' is not a parameter");
        std::string key = tokens[i].substr(0, eq), value = tokens[i].substr(eq + 1);
        if (key == "w") {
            finger.w = parse_number(value, where);
            has_w = true;
        } else if (key == "l") {
            finger.l = parse_number(value, where);
            has_l = true;
        } else if (key == "ad")
            finger.ad = parse_number(value, where);
        else if (key == "as")
            finger.as = parse_number(value, where);
        else if (key == "pd")
            finger.pd = parse_number(value, where);
        else if (key == "ps")
            finger.ps = parse_number(value, where);
        else if (key == "ng" || key == "m") {
            if (parse_number(value, where) != 1)
                throw Failure(where + ": " + finger.name + " already has " + tokens[i] + "; only single fingers are joined");
        } else
            finger.rest += " " + tokens[i];
    }
    if (!has_w || !has_l)
        throw Failure(where + ": " + finger.name + " has no " + (has_w ? "l" : "w"));
    if (!(finger.w > 0) || !(finger.l > 0))
        throw Failure(where + ": " + finger.name + " has a width or length that is not positive");
    return finger;
}

// the set a finger belongs to: source and drain in either order
inline std::string set_key(const Finger &finger)
{
    const std::string &a = finger.drain < finger.source ? finger.drain : finger.source;
    const std::string &b = finger.drain < finger.source ? finger.source : finger.drain;
    char size[64];
    std::snprintf(size, sizeof size, "%.6g %.6g", finger.w, finger.l);
    return finger.model + " " + finger.gate + " " + finger.bulk + " " + a + " " + b + " " + size + finger.rest;
}

inline std::string format(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

struct Result {
    std::vector<std::string> lines;
    int fingers = 0, devices = 0;
};

// Magic gives every finger as its own device. A set that shares gate, bulk, width, length and
// its pair of source and drain nets becomes one instance of m fingers with the set's mean
// areas and perimeters on each net. With ng and summed areas instead, the kit's model read
// the off switches 17% low at 8 GHz, so we use m. Each device takes its first finger's place.
inline Result merge(std::istream &in, const std::string &source)
{
    // read, joining continuation lines
    std::vector<std::pair<std::string, size_t>> lines;
    std::string line;
    size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (!line.empty() && line[0] == '+') {
            if (lines.empty())
                throw Failure(source + ":" + std::to_string(number) + ": a continuation with no line before it");
            lines.back().first += " " + line.substr(1);
        } else
            lines.push_back({line, number});
    }
    if (lines.empty())
        throw Failure(source + ": empty file");

    std::map<std::string, size_t> set_of;  // key to index in devices
    std::vector<Device> devices;
    std::vector<long> slot(lines.size(), -1);  // device index written at a line, -1 to copy, -2 to drop
    bool subckt = false, ends = false;
    for (size_t i = 0; i < lines.size(); ++i) {
        std::istringstream words(lines[i].first);
        std::vector<std::string> tokens;
        for (std::string word; words >> word;)
            tokens.push_back(word);
        std::string where = source + ":" + std::to_string(lines[i].second);
        if (tokens.empty())
            continue;
        std::string head = tokens[0];
        for (char &c : head)
            c = char(std::tolower(static_cast<unsigned char>(c)));
        if (head == ".subckt")
            subckt = true;
        if (head == ".ends")
            ends = true;
        if (head[0] != 'x' || tokens.size() < 6 || !is_mos(tokens[5]))
            continue;
        if (!subckt || ends)
            throw Failure(where + ": a transistor outside the subcircuit");
        Finger finger = parse_finger(tokens, where);
        std::string key = set_key(finger);
        auto found = set_of.find(key);
        if (found == set_of.end()) {
            set_of[key] = devices.size();
            slot[i] = long(devices.size());
            devices.push_back(Device{finger, 0, 0, 0, 0, 0});
            found = set_of.find(key);
        } else
            slot[i] = -2;
        Device &device = devices[found->second];
        bool same_way = finger.drain == device.first.drain;
        device.fingers += 1;
        device.ad += same_way ? finger.ad : finger.as;
        device.as += same_way ? finger.as : finger.ad;
        device.pd += same_way ? finger.pd : finger.ps;
        device.ps += same_way ? finger.ps : finger.pd;
    }
    if (!subckt || !ends)
        throw Failure(source + ": no .subckt and .ends");

    Result result;
    result.devices = int(devices.size());
    for (const auto &device : devices)
        result.fingers += device.fingers;
    for (size_t i = 0; i < lines.size(); ++i) {
        if (slot[i] == -2)
            continue;
        if (slot[i] == -1) {
            result.lines.push_back(lines[i].first);
            continue;
        }
        const Device &device = devices[size_t(slot[i])];
        const Finger &f = device.first;
        double n = device.fingers;
        result.lines.push_back(f.name + " " + f.drain + " " + f.gate + " " + f.source + " " + f.bulk + " " + f.model +
                               " w=" + format(f.w) + " l=" + format(f.l) + " ad=" + format(device.ad / n) +
                               " as=" + format(device.as / n) + " pd=" + format(device.pd / n) +
                               " ps=" + format(device.ps / n) + " m=" + std::to_string(device.fingers) + f.rest);
    }
    return result;
}

inline Result merge_file(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": cannot open");
    return merge(in, path);
}

} // namespace fingermerge
