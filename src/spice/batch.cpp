#include "spice/batch.hpp"

#include "kit/error.hpp"

namespace headtail {

void DeckBatch::add(const PointDecks& decks, const std::string& kind)
{
    if (decks.jobs.size() != decks.items.size())
        fail("the " + kind + "s have " + std::to_string(decks.jobs.size()) + " jobs and items for " +
             std::to_string(decks.items.size()));
    if (kind.empty())
        fail("a point deck needs a kind");
    for (size_t n = 0; n < decks.jobs.size(); ++n) {
        jobs_.push_back(decks.jobs[n]);
        items_.push_back(decks.items[n]);
        kinds_.push_back(kind);
    }
}

size_t DeckBatch::add(const SpiceJob& job)
{
    jobs_.push_back(job);
    items_.emplace_back();
    kinds_.emplace_back();
    return jobs_.size() - 1;
}

void DeckBatch::run(SpiceRunner& runner)
{
    if (ran_)
        fail("a deck batch runs once");
    ran_ = true;
    results_ = runner.run(jobs_);
    for (size_t n = 0; n < jobs_.size(); ++n) {
        if (kinds_[n].empty())
            continue;
        if (!results_[n].ok)
            fail(kinds_[n] + " " + jobs_[n].name + " failed: " + results_[n].error);
        for (const TaggedPoint& point : results_[n].points) {
            if (point.index < 0 || point.index >= static_cast<int>(items_[n].size()))
                fail(kinds_[n] + " " + jobs_[n].name + " gave point " + std::to_string(point.index) + " of " +
                     std::to_string(items_[n].size()));
            const std::string& item = items_[n][point.index];
            if (!points_.emplace(item, ItemPoint{point, jobs_[n].name}).second)
                fail(kinds_[n] + " " + jobs_[n].name + " gave " + item + " a second point");
        }
        for (const std::string& item : items_[n])
            if (!points_.count(item))
                fail(kinds_[n] + " " + jobs_[n].name + " gave no point of " + item);
    }
}

const ItemPoint& DeckBatch::point(const std::string& item) const
{
    auto found = points_.find(item);
    if (found == points_.end())
        fail(ran_ ? item + " has no ngspice figures" : "the deck batch has not run");
    return found->second;
}

const SpiceResult& DeckBatch::result(size_t place) const
{
    if (!ran_ || place >= results_.size())
        fail("no result " + std::to_string(place) + " of the deck batch");
    return results_[place];
}

}  // namespace headtail
