// Largest voltage across any terminal pair of a set of MOS devices, from a transient's node table
#pragma once

#include <algorithm>
#include <array>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace stressmeas {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Table {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;
};

// ngspice's wrdata with wr_vecnames and wr_singlescale: one line of names, then a row a time point
inline Table read_table(std::istream &in, const std::string &source)
{
    Table table;
    table.source = source;
    std::string line;
    if (!std::getline(in, line))
        throw Failure(source + ": empty file");
    std::istringstream header(line);
    for (std::string name; header >> name;)
        table.names.push_back(name);
    if (table.names.size() < 2 || table.names[0] != "time")
        throw Failure(source + ": the first line must name the columns, starting with 'time'");
    table.columns.resize(table.names.size());

    size_t number = 1;
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream row(line);
        for (size_t i = 0; i < table.names.size(); ++i) {
            std::string word;
            if (!(row >> word))
                throw Failure(source + ":" + std::to_string(number) + ": too few values");
            size_t used = 0;
            double value = 0;
            try {
                value = std::stod(word, &used);
            } catch (const std::exception &) {
                used = 0;
            }
            if (used != word.size() || !std::isfinite(value))
                throw Failure(source + ":" + std::to_string(number) + ": '" + word + "' is not a number");
            table.columns[i].push_back(value);
        }
        std::string extra;
        if (row >> extra)
            throw Failure(source + ":" + std::to_string(number) + ": more values than names");
    }

    const auto &time = table.columns[0];
    if (time.size() < 2)
        throw Failure(source + ": fewer than two time points");
    for (size_t i = 1; i < time.size(); ++i)
        if (!(time[i] > time[i - 1]))
            throw Failure(source + ":" + std::to_string(i + 2) + ": time does not rise");
    return table;
}

inline Table read_table(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": cannot open");
    return read_table(in, path);
}

// terminals in the order drain, gate, source, bulk
struct Device {
    std::string name;
    std::array<std::string, 4> nodes;
};

// One device a line: name, then its drain, gate, source and bulk nodes. '#' starts a comment.
inline std::vector<Device> read_manifest(std::istream &in, const std::string &source)
{
    std::vector<Device> devices;
    std::string line;
    size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        line = line.substr(0, line.find('#'));
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;
        if (fields.size() != 5)
            throw Failure(source + ":" + std::to_string(number) + ": want a device and its four nodes, found " +
                          std::to_string(fields.size()) + " fields");
        devices.push_back({fields[0], {fields[1], fields[2], fields[3], fields[4]}});
    }
    if (devices.empty())
        throw Failure(source + ": no devices");
    return devices;
}

inline std::vector<Device> read_manifest(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": cannot open");
    return read_manifest(in, path);
}

// the kit's *_MAX limits, as index pairs into Device::nodes
struct Pair {
    const char *name;
    int first, second;
};
inline const std::array<Pair, 6> &pairs()
{
    static const std::array<Pair, 6> list = {
        {{"d-s", 0, 2}, {"g-d", 1, 0}, {"g-s", 1, 2}, {"g-b", 1, 3}, {"d-b", 0, 3}, {"s-b", 2, 3}}};
    return list;
}

struct Peak {
    double volts = -1;
    double time_s = 0;
    std::string device, pair;
};

// Column of a node, written by wrdata as v(node) or in lower case; node 0 is ground
inline const std::vector<double> *node_column(const Table &table, const std::string &node)
{
    if (node == "0")
        return nullptr;
    std::string lower = node;
    std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char c) { return std::tolower(c); });
    for (size_t i = 1; i < table.names.size(); ++i) {
        std::string name = table.names[i];
        std::transform(name.begin(), name.end(), name.begin(), [](unsigned char c) { return std::tolower(c); });
        if (name == lower || name == "v(" + lower + ")")
            return &table.columns[i];
    }
    throw Failure(table.source + ": no column for node '" + node + "'");
}

// Largest |v(a) - v(b)| over rows first to last (inclusive), of every device and pair
inline Peak largest(const Table &table, const std::vector<Device> &devices, size_t first, size_t last)
{
    const auto &time = table.columns[0];
    if (first > last || last >= time.size())
        throw Failure(table.source + ": empty stretch");
    Peak peak;
    for (const auto &device : devices) {
        std::array<const std::vector<double> *, 4> columns;
        for (int i = 0; i < 4; ++i)
            columns[i] = node_column(table, device.nodes[i]);
        for (const auto &pair : pairs()) {
            const auto *a = columns[pair.first], *b = columns[pair.second];
            for (size_t row = first; row <= last; ++row) {
                double volts = std::fabs((a ? (*a)[row] : 0) - (b ? (*b)[row] : 0));
                if (volts > peak.volts) {
                    peak.volts = volts;
                    peak.time_s = time[row];
                    peak.device = device.name;
                    peak.pair = pair.name;
                }
            }
        }
    }
    return peak;
}

// Frequency of v(plus) - v(minus) from its first to its last rising zero crossing
inline double frequency(const Table &table, const std::string &plus, const std::string &minus)
{
    const auto &time = table.columns[0];
    const auto *a = node_column(table, plus), *b = node_column(table, minus);
    std::vector<double> crossings;
    for (size_t row = 1; row < time.size(); ++row) {
        double before = (a ? (*a)[row - 1] : 0) - (b ? (*b)[row - 1] : 0);
        double after = (a ? (*a)[row] : 0) - (b ? (*b)[row] : 0);
        if (before < 0 && after >= 0)
            crossings.push_back(time[row - 1] + (time[row] - time[row - 1]) * before / (before - after));
    }
    if (crossings.size() < 3)
        throw Failure(table.source + ": fewer than two cycles of v(" + plus + ") - v(" + minus + ")");
    return (crossings.size() - 1) / (crossings.back() - crossings.front());
}

struct Result {
    Peak peak;          // over the whole table
    double change_pct;  // between the peaks of the table's two halves, against the larger
};

// The table must reach `until_s`; its two halves must agree within `settle_pct`
inline Result measure(const Table &table, const std::vector<Device> &devices, double until_s, double settle_pct)
{
    const auto &time = table.columns[0];
    if (time.back() < until_s - 1e-12)
        throw Failure(table.source + ": the run stopped at " + std::to_string(time.back() * 1e9) + " ns, before " +
                      std::to_string(until_s * 1e9) + " ns");
    if (time.size() < 4)
        throw Failure(table.source + ": too few time points to compare halves");
    size_t middle = time.size() / 2;
    Peak early = largest(table, devices, 0, middle - 1), late = largest(table, devices, middle, time.size() - 1);

    Result result;
    result.peak = early.volts > late.volts ? early : late;
    if (!(result.peak.volts > 0))
        throw Failure(table.source + ": every terminal pair reads 0 V");
    result.change_pct = 100 * std::fabs(late.volts - early.volts) / result.peak.volts;
    if (result.change_pct > settle_pct)
        throw Failure(table.source + ": the largest voltage moves " + std::to_string(result.change_pct) +
                      "% between the halves of the stretch, so the oscillator has not settled");
    return result;
}

}  // namespace stressmeas
