// Known-answer tests of the finger join
#include "../tools/fingermerge.hpp"
#include "check.hpp"

#include <sstream>

static void throws(const std::function<void()> &body, const std::string &name)
{
    throws<fingermerge::Failure>(body, name);
}

static fingermerge::Result joined(const std::string &text)
{
    std::istringstream in(text);
    return fingermerge::merge(in, "text");
}

// the value of key= on a line, or -1
static double value(const std::string &line, const std::string &key)
{
    std::istringstream words(line);
    for (std::string word; words >> word;)
        if (word.rfind(key + "=", 0) == 0)
            return fingermerge::parse_number(word.substr(key.size() + 1), "test");
    return -1;
}

static std::string line_of(const fingermerge::Result &result, const std::string &name)
{
    for (const auto &line : result.lines)
        if (line.rfind(name + " ", 0) == 0)
            return line;
    return "";
}

int main()
{
    near(fingermerge::parse_number("0.7548p", "t"), 0.7548e-12, 1e-20, "pico suffix");
    near(fingermerge::parse_number("2.22u", "t"), 2.22e-6, 1e-14, "micro suffix");
    near(fingermerge::parse_number("3Meg", "t"), 3e6, 1e-6, "mega suffix");
    near(fingermerge::parse_number("1e-15", "t"), 1e-15, 1e-25, "plain number");

    // Three fingers of one switch between vss and sw, the middle one drawn the other way, and
    // an end finger with a larger drain on vss. The join must count each area on its own net.
    const std::string three =
        "* bank\n"
        ".subckt bank sw g vss\n"
        "X0 vss g sw vss sg13_lv_nmos ad=0.9p pd=5u as=0.4p ps=2u w=2u l=0.13u pre_layout=0\n"
        "X1 sw g vss vss sg13_lv_nmos ad=0.4p pd=2u as=0.5p ps=3u w=2u l=0.13u pre_layout=0\n"
        "C0 sw vss 1f\n"
        "X2 vss g sw vss sg13_lv_nmos ad=0.6p pd=4u as=0.4p ps=2u w=2u l=0.13u pre_layout=0\n"
        "X3 vss h sw vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=0.13u pre_layout=0\n"
        "X4 vss g sw vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=0.26u pre_layout=0\n"
        "X5 vss g sw vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u pre_layout=0\n"
        "R0 sw vss 1e15\n"
        ".ends\n";
    auto result = joined(three);
    check(result.fingers == 6 && result.devices == 4, "six fingers in four sets: gate, length and width part them");
    std::string first = line_of(result, "X0");
    near(value(first, "m"), 3, 0, "three fingers joined");
    near(value(first, "w"), 2e-6, 1e-14, "each finger keeps its width");
    // on vss (X0's drain): 0.9 + 0.5 + 0.6 = 2.0 pF um, a mean of 0.6667; on sw: 0.4 + 0.4 + 0.4
    near(value(first, "ad"), 2.0e-12 / 3, 1e-18, "drain area: the mean on the first finger's drain net");
    near(value(first, "as"), 1.2e-12 / 3, 1e-18, "source area: the mean on the other net");
    near(value(first, "pd"), 12e-6 / 3, 1e-12, "drain perimeter on vss, the reversed finger's source counted");
    near(value(first, "ps"), 6e-6 / 3, 1e-12, "source perimeter on sw");
    check(line_of(result, "X1").empty() && line_of(result, "X2").empty(), "the joined fingers are gone");
    check(value(line_of(result, "X3"), "m") == 1, "a finger on another gate stays alone");
    check(value(line_of(result, "X4"), "m") == 1, "a finger of another length stays alone");
    check(value(line_of(result, "X5"), "m") == 1, "a finger of another width stays alone");
    check(line_of(result, "C0") == "C0 sw vss 1f" && line_of(result, "R0") == "R0 sw vss 1e15",
          "capacitors and resistors pass unchanged");
    check(result.lines.size() == 9, "every other line kept, in order");
    check(result.lines.front() == "* bank" && result.lines.back() == ".ends", "comment and .ends kept");

    // the same fingers with the reversed one first: the sums follow its drain net
    const std::string reversed =
        ".subckt bank sw g vss\n"
        "X1 sw g vss vss sg13_lv_nmos ad=0.4p pd=2u as=0.5p ps=3u w=2u l=0.13u\n"
        "X0 vss g sw vss sg13_lv_nmos ad=0.9p pd=5u as=0.4p ps=2u w=2u l=0.13u\n"
        ".ends\n";
    std::string back = line_of(joined(reversed), "X1");
    near(value(back, "ad"), 0.8e-12 / 2, 1e-18, "reversed first: drain area on sw");
    near(value(back, "as"), 1.4e-12 / 2, 1e-18, "reversed first: source area on vss");

    // a continuation line joins its device
    auto continued = joined(".subckt b d g s\nX0 d g s s sg13_lv_pmos w=1u\n+ l=0.13u\nX1 s g d s sg13_lv_pmos w=1u l=0.13u\n.ends\n");
    check(continued.devices == 1 && continued.fingers == 2, "a continued line is read whole");

    // garbled or missing input
    throws([] { joined(""); }, "empty file");
    throws([] { joined(".subckt b d g s\nX0 d g s s sg13_lv_nmos w=1x l=0.13u\n.ends\n"); }, "a garbled width");
    throws([] { joined(".subckt b d g s\nX0 d g s s sg13_lv_nmos l=0.13u\n.ends\n"); }, "a finger without w");
    throws([] { joined(".subckt b d g s\nX0 d g s s sg13_lv_nmos w=1u\n.ends\n"); }, "a finger without l");
    throws([] { joined(".subckt b d g s\nX0 d g s s sg13_lv_nmos w=1u l=0.13u ng=2\n.ends\n"); },
           "a device that already has fingers");
    throws([] { joined(".subckt b d g s\nX0 d g s s sg13_lv_nmos w=1u l=0.13u oops\n.ends\n"); }, "a word that is no parameter");
    throws([] { joined("X0 d g s s sg13_lv_nmos w=1u l=0.13u\n"); }, "a transistor with no subcircuit");
    throws([] { joined("+ w=1u\n"); }, "a continuation first");
    throws([] { fingermerge::merge_file("tests/cases/no_such_file.spice"); }, "a missing file");

    std::printf("fingermerge: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
