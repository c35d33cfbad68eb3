// Decks run together in the runner's pool. A point deck's points each stand for one named item,
// such as a wire stage or a path, and it must succeed; any other deck is read and judged by its
// caller.
#pragma once

#include "spice/measure.hpp"
#include "spice/runner.hpp"

#include <map>
#include <string>
#include <vector>

namespace headtail {

// Decks whose points each stand for one item
struct PointDecks {
    std::vector<SpiceJob> jobs;
    std::vector<std::vector<std::string>> items;   // for each job, the item of each point in order
};

// The tagged point of one item and the deck it came from
struct ItemPoint {
    TaggedPoint point;
    std::string deck;
};

class DeckBatch {
public:
    // Point decks; kind names them in messages, for example "path deck".
    void add(const PointDecks& decks, const std::string& kind);
    // A deck whose result its caller reads; returns its place for result().
    size_t add(const SpiceJob& job);

    // Runs every deck in one pool. A point deck that fails, an item given two points and an item
    // given none fail the run.
    void run(SpiceRunner& runner);

    const ItemPoint& point(const std::string& item) const;
    const SpiceResult& result(size_t place) const;
    size_t size() const { return jobs_.size(); }

private:
    std::vector<SpiceJob> jobs_;
    std::vector<std::vector<std::string>> items_;
    std::vector<std::string> kinds_;   // empty for a deck that its caller reads
    std::vector<SpiceResult> results_;
    std::map<std::string, ItemPoint> points_;
    bool ran_ = false;
};

}  // namespace headtail
