// Known-answer tests of the device stress measurement
#include "../tools/stressmeas.hpp"
#include "check.hpp"

#include <cmath>
#include <sstream>

static void throws(const std::function<void()> &body, const std::string &name)
{
    throws<stressmeas::Failure>(body, name);
}

// 8 GHz over 3 ns at 2.5 ps steps; each column is offset + amplitude sin(wt + phase), and
// `growth` scales every amplitude by (1 + growth t/3 ns)
struct Wave {
    std::string node;
    double offset, amplitude, phase;
};

static stressmeas::Table table_of(const std::vector<Wave> &waves, double growth = 0, double stop_s = 3e-9)
{
    stressmeas::Table table;
    table.source = "table";
    table.names = {"time"};
    for (const auto &wave : waves)
        table.names.push_back("v(" + wave.node + ")");
    table.columns.resize(table.names.size());
    const double pi = std::acos(-1.0), step = 2.5e-12;
    for (long k = 0; k * step <= stop_s + step / 2; ++k) {
        double time = k * step;
        table.columns[0].push_back(time);
        for (size_t i = 0; i < waves.size(); ++i) {
            double scale = 1 + growth * time / 3e-9;
            table.columns[i + 1].push_back(waves[i].offset +
                                           scale * waves[i].amplitude * std::sin(2 * pi * 8e9 * time + waves[i].phase));
        }
    }
    return table;
}

static std::vector<stressmeas::Device> manifest(const std::string &text)
{
    std::istringstream in(text);
    return stressmeas::read_manifest(in, "manifest");
}

int main()
{
    const double pi = std::acos(-1.0);

    // an off switch: drain at 1.0 V swinging 0.5 V, gate, source and bulk at ground
    auto single = table_of({{"sw", 1.0, 0.5, 0}});
    auto one = manifest("xn sw 0 0 0\n");
    auto peak = stressmeas::largest(single, one, 0, single.columns[0].size() - 1);
    near(peak.volts, 1.5, 3e-3, "a drain at 1.0 V swinging 0.5 V peaks at 1.5 V");
    check(peak.device == "xn", "the peak names its device");
    check(peak.pair == "d-s", "d-s is the first pair to reach the peak");
    near(std::fmod(peak.time_s, 125e-12), 31.25e-12, 1.3e-12, "the peak falls a quarter cycle into a period");

    // signs: a source 1.4 V above its drain reads 1.4 V, not -1.4 V
    auto reversed = table_of({{"d", 0.1, 0, 0}, {"s", 1.5, 0, 0}});
    auto upside = stressmeas::largest(reversed, manifest("x d d s d\n"), 0, reversed.columns[0].size() - 1);
    near(upside.volts, 1.4, 1e-9, "a source 1.4 V above its drain reads 1.4 V");
    check(upside.pair == "d-s", "d-s is the first pair to reach 1.4 V");
    auto bulk = stressmeas::largest(reversed, manifest("x d d s 0\n"), 0, reversed.columns[0].size() - 1);
    near(bulk.volts, 1.5, 1e-9, "s-b of a source at 1.5 V over a grounded bulk reads 1.5 V");
    check(bulk.pair == "s-b", "s-b is picked when the source is highest");
    auto between = stressmeas::largest(reversed, manifest("x d 0 s d\n"), 0, reversed.columns[0].size() - 1);
    near(between.volts, 1.5, 1e-9, "a gate at ground against a 1.5 V source reads g-s");
    check(between.pair == "g-s", "g-s is picked");

    // antiphase gate and drain: g-d is twice the swing, d-s only the drain's own
    auto cross = table_of({{"outp", 0.6, 0.45, 0}, {"outn", 0.6, 0.45, pi}});
    auto pair = stressmeas::largest(cross, manifest("xn outp outn 0 0\n"), 0, cross.columns[0].size() - 1);
    near(pair.volts, 1.05, 3e-3, "antiphase gate and drain of 0.6 V and 0.45 V read 1.05 V on d-s or g-s");
    auto differential = stressmeas::largest(cross, manifest("xn outp outn outp 0\n"), 0, cross.columns[0].size() - 1);
    near(differential.volts, 1.05, 3e-3, "g-b and d-b stay at 1.05 V with the source on the drain");
    auto across = table_of({{"outp", 0.0, 0.45, 0}, {"outn", 0.0, 0.45, pi}});
    auto swing = stressmeas::largest(across, manifest("xn outp outn outp outp\n"), 0, across.columns[0].size() - 1);
    near(swing.volts, 0.9, 3e-3, "g-d of antiphase 0.45 V swings reads 0.9 V");
    check(swing.pair == "g-d", "g-d is picked");

    // unequal devices in both orders
    auto two = table_of({{"a", 1.0, 0.3, 0}, {"b", 1.0, 0.45, 1.0}});
    auto forward = stressmeas::largest(two, manifest("xa a 0 0 0\nxb b 0 0 0\n"), 0, two.columns[0].size() - 1);
    auto backward = stressmeas::largest(two, manifest("xb b 0 0 0\nxa a 0 0 0\n"), 0, two.columns[0].size() - 1);
    check(forward.device == "xb" && backward.device == "xb", "the larger device wins in either order");
    near(forward.volts, 1.45, 3e-3, "the larger device reads 1.45 V, listed second");
    near(backward.volts, 1.45, 3e-3, "the larger device reads 1.45 V, listed first");

    // a settled table passes, a growing one does not
    auto settled = stressmeas::measure(single, one, 3e-9, 1);
    near(settled.peak.volts, 1.5, 3e-3, "measure reads the settled peak");
    check(settled.change_pct < 0.01, "a steady swing moves under 0.01% between halves");
    throws([&] { stressmeas::measure(table_of({{"sw", 1.0, 0.5, 0}}, 0.1), one, 3e-9, 1); },
           "a swing growing 10% over the stretch is not settled");
    auto growing = stressmeas::measure(table_of({{"sw", 1.0, 0.5, 0}}, 0.01), one, 3e-9, 1);
    check(growing.change_pct > 0.1 && growing.change_pct < 1, "a swing growing 1% moves the peak under 1%");

    // frequency of the differential tank, and of the same with the sides swapped
    near(stressmeas::frequency(cross, "outp", "outn") * 1e-9, 8.0, 1e-6, "an 8 GHz tank reads 8 GHz");
    near(stressmeas::frequency(cross, "outn", "outp") * 1e-9, 8.0, 1e-6, "the swapped tank reads 8 GHz too");
    auto slower = table_of({{"outp", 0.6, 0.45, 0}, {"outn", 0.6, 0.45, pi}}, 0, 3e-9);
    for (auto &value : slower.columns[0])
        value *= 2;
    near(stressmeas::frequency(slower, "outp", "outn") * 1e-9, 4.0, 1e-6, "the same table at half the rate reads 4 GHz");
    throws([&] { stressmeas::frequency(table_of({{"outp", 0.6, 0.45, 0}}, 0, 0.2e-9), "outp", "0"); },
           "under two cycles fails");
    throws([&] { stressmeas::frequency(cross, "outp", "other"); }, "a frequency of a missing node fails");

    // bad input
    throws([&] { stressmeas::measure(table_of({{"sw", 1.0, 0.5, 0}}, 0, 2e-9), one, 3e-9, 1); },
           "a run cut short at 2 ns fails");
    throws([&] { stressmeas::largest(single, manifest("xn other 0 0 0\n"), 0, 10); }, "a node without a column fails");
    throws([&] { manifest("xn sw 0 0\n"); }, "a device with three nodes fails");
    throws([&] { manifest("# only a comment\n"); }, "an empty manifest fails");
    throws([&] {
        std::istringstream in("time v(sw)\n0 1.0\n2.5e-12 1.0x\n");
        stressmeas::read_table(in, "text");
    }, "a garbled number fails");
    throws([&] {
        std::istringstream in("time v(sw)\n0 1.0\n2.5e-12\n");
        stressmeas::read_table(in, "text");
    }, "a short row fails");
    throws([&] {
        std::istringstream in("");
        stressmeas::read_table(in, "text");
    }, "an empty file fails");
    throws([&] { stressmeas::measure(table_of({{"sw", 0, 0, 0}}), one, 3e-9, 1); }, "a table of zeros fails");

    std::printf("stressmeas: %d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
