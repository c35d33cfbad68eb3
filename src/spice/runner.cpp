#include "spice/runner.hpp"

#include "kit/error.hpp"

#include <algorithm>
#include <condition_variable>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <mutex>
#include <sched.h>
#include <sstream>
#include <sys/resource.h>
#include <sys/wait.h>
#include <time.h>
#include <thread>
#include <unistd.h>

namespace headtail {

namespace fs = std::filesystem;

int default_workers()
{
    // the cores that this process may run on, as nproc counts them, so that taskset limits the pool
    cpu_set_t allowed;
    CPU_ZERO(&allowed);
    int cores = ::sched_getaffinity(0, sizeof allowed, &allowed) == 0 ? CPU_COUNT(&allowed) : 0;
    if (cores < 1)
        cores = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    long long memory_kb = 0;
    std::ifstream meminfo("/proc/meminfo");
    std::string key;
    while (meminfo >> key) {
        if (key == "MemTotal:") {
            meminfo >> memory_kb;
            break;
        }
        meminfo.ignore(1 << 16, '\n');
    }
    int by_memory = static_cast<int>(memory_kb / (2LL * 1024 * 1024));
    if (by_memory < 1)
        by_memory = 1;
    return std::max(1, std::min(cores, by_memory));
}

std::string find_program(const std::string& name)
{
    const char* path = std::getenv("PATH");
    if (path == nullptr)
        fail("PATH is not set, so " + name + " cannot be found");
    std::istringstream folders(path);
    std::string folder;
    while (std::getline(folders, folder, ':')) {
        fs::path candidate = fs::path(folder.empty() ? "." : folder) / name;
        if (fs::is_regular_file(candidate) && ::access(candidate.c_str(), X_OK) == 0)
            return fs::canonical(candidate).string();
    }
    fail("program " + name + " is not on PATH");
}

namespace {

struct Ledger {
    std::mutex guard;
    std::map<std::string, CpuCharge> parts;
};

Ledger& ledger()
{
    static Ledger instance;
    return instance;
}

double thread_seconds()
{
    timespec now{};
    ::clock_gettime(CLOCK_THREAD_CPUTIME_ID, &now);
    return now.tv_sec + 1e-9 * now.tv_nsec;
}

double steady_seconds()
{
    timespec now{};
    ::clock_gettime(CLOCK_MONOTONIC, &now);
    return now.tv_sec + 1e-9 * now.tv_nsec;
}

void charge(const std::string& part, double seconds)
{
    if (part.empty())
        return;
    double now = steady_seconds();
    Ledger& book = ledger();
    std::lock_guard<std::mutex> lock(book.guard);
    auto [entry, added] = book.parts.try_emplace(part);
    if (added)
        entry->second.first = now;
    entry->second.seconds += seconds;
    entry->second.last = now;
}

// part of this thread and the thread CPU time at which it was last charged
thread_local std::string thread_part;
thread_local double thread_since = 0;

}  // namespace

CpuPart::CpuPart(std::string part) : outer_(thread_part)
{
    double now = thread_seconds();
    charge(thread_part, now - thread_since);
    thread_part = std::move(part);
    thread_since = now;
    charge(thread_part, 0);
}

CpuPart::~CpuPart()
{
    double now = thread_seconds();
    charge(thread_part, now - thread_since);
    thread_part = outer_;
    thread_since = now;
}

const std::string& current_cpu_part()
{
    return thread_part;
}

std::map<std::string, CpuCharge> cpu_by_part()
{
    {
        // the calling thread's own time up to now
        double now = thread_seconds();
        charge(thread_part, now - thread_since);
        thread_since = now;
    }
    Ledger& book = ledger();
    std::lock_guard<std::mutex> lock(book.guard);
    return book.parts;
}

int run_program(const std::vector<std::string>& arguments, const std::string& folder, const std::string& log_path,
                const std::vector<std::pair<std::string, std::string>>& environment)
{
    std::vector<char*> argv;
    for (const std::string& argument : arguments)
        argv.push_back(const_cast<char*>(argument.c_str()));
    argv.push_back(nullptr);

    pid_t child = ::fork();
    if (child < 0)
        fail("fork failed: " + std::string(std::strerror(errno)));
    if (child == 0) {
        if (::chdir(folder.c_str()) != 0)
            ::_exit(126);
        int log = ::open(log_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        int input = ::open("/dev/null", O_RDONLY);
        if (log < 0 || input < 0)
            ::_exit(126);
        ::dup2(input, 0);
        ::dup2(log, 1);
        ::dup2(log, 2);
        for (const auto& [name, value] : environment)
            ::setenv(name.c_str(), value.c_str(), 1);
        ::execv(argv[0], argv.data());
        ::_exit(127);
    }
    int status = 0;
    rusage usage{};
    while (::wait4(child, &status, 0, &usage) < 0)
        if (errno != EINTR)
            fail("wait4 failed");
    charge(thread_part, usage.ru_utime.tv_sec + usage.ru_stime.tv_sec +
                            1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec));
    if (WIFEXITED(status))
        return WEXITSTATUS(status);
    return 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
}

namespace {

// The version string of the ngspice binary, asked once for each binary and then kept by its hash.
std::string ngspice_version_of(const std::string& binary, const std::string& cache_folder)
{
    std::string binary_hash = sha256_hex(read_text(binary));
    fs::path stored = fs::path(cache_folder) / ("ngspice-" + binary_hash + ".version");
    if (fs::is_regular_file(stored))
        return read_text(stored.string());
    fs::create_directories(cache_folder);
    std::string log = (fs::path(cache_folder) / "ngspice-version.log").string();
    int status = run_program({binary, "-v"}, cache_folder, log, {});
    std::string text = read_text(log);
    std::istringstream lines(text);
    std::string line, version;
    while (std::getline(lines, line))
        if (line.find("ngspice-") != std::string::npos) {
            version = line;
            break;
        }
    if (status != 0 || version.empty())
        fail_at(log, 0, "ngspice -v gave no version line");
    write_atomically(stored.string(), version);
    return version;
}

// Lines of the log that begin with either tag, in the log's order.
std::string tagged_lines(const std::string& log, const std::string& tag, const std::string& record_tag)
{
    std::istringstream in(log);
    std::string line, out;
    auto starts = [&](const std::string& word) {
        return !word.empty() && line.compare(0, word.size() + 1, word + " ") == 0;
    };
    while (std::getline(in, line))
        if (starts(tag) || starts(record_tag))
            out += line + "\n";
    return out;
}

// Judges the kept lines and reads the points of a job with one line a point.
void read_lines(const SpiceJob& job, const std::string& lines, const std::string& source, SpiceResult& result)
{
    if (job.check)
        job.check(lines, source);
    if (!job.keys.empty())
        result.points = parse_tagged(lines, job.tag, job.points, job.keys, source);
    result.lines = lines;
}

// Newlines folded, so a message fits on one line.
std::string one_line(std::string text)
{
    std::replace(text.begin(), text.end(), '\n', ' ');
    while (!text.empty() && text.back() == ' ')
        text.pop_back();
    return text;
}

void refuse_words(const std::string& log, const std::vector<std::string>& words, const std::string& source)
{
    if (words.empty())
        return;
    std::istringstream in(log);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        for (const std::string& word : words)
            if (line.find(word) != std::string::npos)
                fail_at(source, number, "ngspice reported: " + line);
    }
}

void add_result(RunCounts& counts, const SpiceResult& result, long transients)
{
    if (result.from_cache) {
        counts.decks_cached += 1;
        counts.transients_cached += transients;
    } else if (result.started) {
        counts.decks_started += 1;
        counts.transients_started += transients;
    } else {
        counts.decks_not_started += 1;
        counts.transients_not_started += transients;
    }
    if (!result.ok)
        counts.decks_failed += 1;
}

}  // namespace

SpiceRunner::SpiceRunner(const Kit& kit, std::string build_folder, int workers)
    : kit_(kit), build_(fs::absolute(build_folder).lexically_normal().string()), workers_(workers),
      cache_(build_ + "/cache")
{
    if (workers_ < 1)
        fail("the worker count must be at least 1");
    ngspice_ = find_program("ngspice");
    version_ = ngspice_version_of(ngspice_, build_ + "/cache");
    search_ = {kit_.model_dir(), kit_.root + "/libs.ref/sg13g2_stdcell/spice"};
}

SpiceResult SpiceRunner::run_one(const SpiceJob& job, int worker)
{
    SpiceResult result;
    std::string key;
    try {
        auto dependencies = deck_dependencies(job.deck, kit_.spiceinit(), search_, kit_.pdk_root, kit_.name);
        key = cache_key(job.deck, dependencies, version_);
        if (auto stored = cache_.load(key)) {
            try {
                read_lines(job, *stored, job.name + " (cache " + key + ")", result);
                result.ok = true;
                result.from_cache = true;
                return result;
            } catch (const std::exception& error) {
                result.warning = "warning: cache entry " + key + " does not parse (" + one_line(error.what()) +
                                 "); discarded and simulated again";
                result.points.clear();
                result.lines.clear();
                cache_.discard(key);
            }
        }

        fs::path folder = fs::path(build_) / "run" / ("worker" + std::to_string(worker));
        fs::create_directories(folder);
        fs::copy_file(kit_.spiceinit(), folder / ".spiceinit", fs::copy_options::overwrite_existing);
        std::string deck_path = (folder / "deck.sp").string();
        std::string log_path = (folder / "deck.log").string();
        write_atomically(deck_path, job.deck);
        std::ofstream(folder / "job.txt") << job.name << "\n";

        result.started = true;
        int status = run_program({ngspice_, "-b", "deck.sp"}, folder.string(), log_path,
                                 {{"PDK_ROOT", kit_.pdk_root}, {"PDK", kit_.name}, {"OMP_NUM_THREADS", "1"}});
        std::string log = read_text(log_path);
        std::string source = job.name + " (" + log_path + ")";
        if (status != 0)
            fail(source + ": ngspice exited with status " + std::to_string(status));
        check_log(log, source);
        refuse_words(log, job.refuse, source);
        std::string lines = tagged_lines(log, job.tag, job.record_tag);
        read_lines(job, lines, source, result);
        cache_.store(key, lines);
        result.ok = true;
    } catch (const std::exception& error) {
        result.ok = false;
        result.error = error.what();
    }
    return result;
}

// One caller's decks in the pool
struct SpiceRunner::Call {
    const std::vector<SpiceJob>* jobs = nullptr;
    std::vector<SpiceResult> results;
    RunCounts counts;
    size_t finished = 0;
    std::condition_variable done;
};

SpiceRunner::~SpiceRunner()
{
    {
        std::lock_guard<std::mutex> lock(guard_);
        stopping_ = true;
    }
    waiting_changed_.notify_all();
    for (auto& thread : threads_)
        thread.join();
}

RunCounts SpiceRunner::counts() const
{
    std::lock_guard<std::mutex> lock(guard_);
    return counts_;
}

std::vector<std::string> SpiceRunner::started_order() const
{
    std::lock_guard<std::mutex> lock(guard_);
    return started_;
}

std::vector<SpiceResult> SpiceRunner::run(const std::vector<SpiceJob>& jobs, RunCounts* batch)
{
    Call call;
    call.jobs = &jobs;
    call.results.resize(jobs.size());
    std::unique_lock<std::mutex> lock(guard_);
    if (threads_.empty())
        for (int worker = 0; worker < workers_; ++worker)
            threads_.emplace_back(&SpiceRunner::work, this, worker);
    for (size_t index = 0; index < jobs.size(); ++index)
        waiting_.push_back({&jobs[index], index, &call, current_cpu_part()});

    // longest first; among equal counts, in the order they were handed over
    std::stable_sort(waiting_.begin(), waiting_.end(), [](const Waiting& a, const Waiting& b) {
        return a.job->transients > b.job->transients;
    });
    waiting_changed_.notify_all();
    call.done.wait(lock, [&] { return call.finished == jobs.size(); });
    if (batch != nullptr)
        *batch = call.counts;
    return std::move(call.results);
}

void SpiceRunner::work(int worker)
{
    std::unique_lock<std::mutex> lock(guard_);
    while (true) {
        waiting_changed_.wait(lock, [&] { return stopping_ || !waiting_.empty(); });
        if (waiting_.empty())
            return;
        Waiting next = waiting_.front();
        waiting_.pop_front();
        started_.push_back(next.job->name);
        lock.unlock();

        SpiceResult result;
        {
            CpuPart part(next.part);
            result = run_one(*next.job, worker);
            result.transients = next.job->transients;
            if (result.ok && next.job->count)
                result.transients = next.job->count(result.lines);
        }

        lock.lock();
        Call& call = *next.call;
        if (!result.warning.empty())
            std::cerr << result.warning + "\n" << std::flush;
        for (RunCounts* counts : {&counts_, &call.counts})
            add_result(*counts, result, result.transients);
        if (progress_ != nullptr)
            *progress_ << "deck " << call.counts.decks_started + call.counts.decks_cached + call.counts.decks_not_started
                       << "/" << call.jobs->size() << " " << next.job->name << (result.ok ? "" : " (failed)") << ": "
                       << counts_.transients_started << " transients started, " << counts_.transients_cached
                       << " cached so far (" << call.counts.decks_started << " started, " << call.counts.decks_cached
                       << " cached, " << call.counts.decks_not_started << " not started)\n"
                       << std::flush;
        call.results[next.index] = std::move(result);
        if (++call.finished == call.jobs->size())
            call.done.notify_all();
    }
}

}  // namespace headtail
