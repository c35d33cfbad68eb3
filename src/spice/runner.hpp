// ngspice runs in one pool of workers, one run folder and one ngspice process per worker. Any
// number of callers can hand it decks at once, and each free worker takes the waiting deck with the
// most transients, so the long decks start first whichever part of a run they belong to. A deck's
// tagged lines are cached once its log is clean and every point is complete, so an unchanged deck
// is never simulated twice. A failed run is reported and never stored, and a stored entry that no
// longer parses is discarded and simulated again.
#pragma once

#include "kit/kit.hpp"
#include "spice/cache.hpp"
#include "spice/measure.hpp"

#include <condition_variable>
#include <deque>
#include <functional>
#include <map>
#include <mutex>
#include <ostream>
#include <string>
#include <thread>
#include <vector>

namespace headtail {

struct SpiceJob {
    std::string name;                  // for messages, for example buf_4/delay/0
    std::string deck;
    std::string tag = "HT";
    int points = 0;
    int transients = 0;                // transients the deck starts, or is expected to start
    // The transients that the kept lines show the deck ran, where that count is known only after
    // the run (a bisection); the runner counts these instead of transients.
    std::function<int(const std::string& lines)> count;
    std::vector<std::string> keys;     // fields of every tagged line, when it has one line a point
    std::string record_tag;            // further lines kept and cached with the tagged ones
    // The kept lines come back as text in SpiceResult::lines, and check judges them, throwing to
    // fail the run, before anything is cached.
    std::function<void(const std::string& lines, const std::string& source)> check;
    std::vector<std::string> refuse;   // further words that fail a log, beside Error and failed
};

struct SpiceResult {
    bool ok = false;
    bool from_cache = false;
    bool started = false;              // ngspice was started for it
    std::string error;
    std::vector<TaggedPoint> points;
    std::string lines;                 // the tagged and record lines
    std::string warning;               // a cache entry that was discarded
    long transients = 0;               // counted for this deck
};

// Every deck is started, cached or not started, the last when it fails before ngspice starts.
struct RunCounts {
    long transients_started = 0;
    long transients_cached = 0;
    long transients_not_started = 0;
    long decks_started = 0;
    long decks_cached = 0;
    long decks_not_started = 0;
    long decks_failed = 0;
};

class SpiceRunner {
public:
    SpiceRunner(const Kit& kit, std::string build_folder, int workers);
    ~SpiceRunner();
    SpiceRunner(const SpiceRunner&) = delete;
    SpiceRunner& operator=(const SpiceRunner&) = delete;

    // Hands every job to the pool and waits for them; results come back in the order of the jobs.
    // Several threads may call it at once. The counts of this call alone go to batch.
    std::vector<SpiceResult> run(const std::vector<SpiceJob>& jobs, RunCounts* batch = nullptr);

    // One line for each finished deck from now on; none by default.
    void report_progress(std::ostream& out) { progress_ = &out; }

    RunCounts counts() const;
    const std::string& ngspice_version() const { return version_; }
    int workers() const { return workers_; }
    // Names of the decks in the order the workers took them
    std::vector<std::string> started_order() const;

private:
    struct Call;
    struct Waiting {
        const SpiceJob* job;
        size_t index;
        Call* call;
        std::string part;
    };

    SpiceResult run_one(const SpiceJob& job, int worker);
    void work(int worker);

    Kit kit_;
    std::string build_;
    int workers_;
    std::string ngspice_;
    std::string version_;
    std::vector<std::string> search_;
    ResultCache cache_;
    RunCounts counts_;
    std::ostream* progress_ = nullptr;

    mutable std::mutex guard_;
    std::condition_variable waiting_changed_;
    std::deque<Waiting> waiting_;
    std::vector<std::string> started_;
    std::vector<std::thread> threads_;
    bool stopping_ = false;
};

// CPU time by part of a run. A thread names the part it works for, and the CPU of the programs that
// it runs and its own are charged to that part; a deck is charged to the part of the thread that
// handed it to the pool. Parts may nest on one thread, and the inner one is charged while it lasts.
class CpuPart {
public:
    explicit CpuPart(std::string part);
    ~CpuPart();
    CpuPart(const CpuPart&) = delete;
    CpuPart& operator=(const CpuPart&) = delete;

private:
    std::string outer_;
};

struct CpuCharge {
    double seconds = 0;   // CPU of the part's threads and of the programs they ran
    double first = 0;     // steady-clock seconds at which the part first and last ran
    double last = 0;
};

// The part of the calling thread, empty outside every part
const std::string& current_cpu_part();
std::map<std::string, CpuCharge> cpu_by_part();

// The cores of the affinity mask, as nproc gives them, capped at one worker for each 2 GB of memory.
int default_workers();

std::string find_program(const std::string& name);

// Runs a program with arguments in a folder, output to a log file; returns the exit status. Its CPU
// time is charged to the calling thread's part.
int run_program(const std::vector<std::string>& arguments, const std::string& folder, const std::string& log_path,
                const std::vector<std::pair<std::string, std::string>>& environment);

}  // namespace headtail
